* Guides (inc/dc_sweep.inc) on the core in the top (Xdut.Xcore):
* each driver's latches from its Gray pin, each DPDT's rails from the code's binary bits.
* Written by benches/inc/make_guides.py from the driver's node names (x y na nb ia ib inb, ctl,
* ctlb) and the core's rails (p, q). A driver's nodes are guided under both names: xdrv0.x in the
* schematic, xdrv0_x in the extracted core (the other name's guides then hold only themselves).
XGDS0 gs0 s xdut.xcore.xdrv0.x xdut.xcore.xdrv0.y xdut.xcore.xdrv0.na xdut.xcore.xdrv0.nb xdut.xcore.xdrv0.ia xdut.xcore.xdrv0.ib xdut.xcore.ctl0 xdut.xcore.ctlb0 xdut.xcore.xdrv0.inb dcguide_drv
XGDE0 gs0 s xdut.xcore.xdrv0_x xdut.xcore.xdrv0_y xdut.xcore.xdrv0_na xdut.xcore.xdrv0_nb xdut.xcore.xdrv0_ia xdut.xcore.xdrv0_ib xdut.xcore.ctl0 xdut.xcore.ctlb0 xdut.xcore.xdrv0_inb dcguide_drv
XGDS1 gs1 s xdut.xcore.xdrv1.x xdut.xcore.xdrv1.y xdut.xcore.xdrv1.na xdut.xcore.xdrv1.nb xdut.xcore.xdrv1.ia xdut.xcore.xdrv1.ib xdut.xcore.ctl1 xdut.xcore.ctlb1 xdut.xcore.xdrv1.inb dcguide_drv
XGDE1 gs1 s xdut.xcore.xdrv1_x xdut.xcore.xdrv1_y xdut.xcore.xdrv1_na xdut.xcore.xdrv1_nb xdut.xcore.xdrv1_ia xdut.xcore.xdrv1_ib xdut.xcore.ctl1 xdut.xcore.ctlb1 xdut.xcore.xdrv1_inb dcguide_drv
XGDS2 gs2 s xdut.xcore.xdrv2.x xdut.xcore.xdrv2.y xdut.xcore.xdrv2.na xdut.xcore.xdrv2.nb xdut.xcore.xdrv2.ia xdut.xcore.xdrv2.ib xdut.xcore.ctl2 xdut.xcore.ctlb2 xdut.xcore.xdrv2.inb dcguide_drv
XGDE2 gs2 s xdut.xcore.xdrv2_x xdut.xcore.xdrv2_y xdut.xcore.xdrv2_na xdut.xcore.xdrv2_nb xdut.xcore.xdrv2_ia xdut.xcore.xdrv2_ib xdut.xcore.ctl2 xdut.xcore.ctlb2 xdut.xcore.xdrv2_inb dcguide_drv
XGDS3 gs3 s xdut.xcore.xdrv3.x xdut.xcore.xdrv3.y xdut.xcore.xdrv3.na xdut.xcore.xdrv3.nb xdut.xcore.xdrv3.ia xdut.xcore.xdrv3.ib xdut.xcore.ctl3 xdut.xcore.ctlb3 xdut.xcore.xdrv3.inb dcguide_drv
XGDE3 gs3 s xdut.xcore.xdrv3_x xdut.xcore.xdrv3_y xdut.xcore.xdrv3_na xdut.xcore.xdrv3_nb xdut.xcore.xdrv3_ia xdut.xcore.xdrv3_ib xdut.xcore.ctl3 xdut.xcore.ctlb3 xdut.xcore.xdrv3_inb dcguide_drv
XGDS4 gs4 s xdut.xcore.xdrv4.x xdut.xcore.xdrv4.y xdut.xcore.xdrv4.na xdut.xcore.xdrv4.nb xdut.xcore.xdrv4.ia xdut.xcore.xdrv4.ib xdut.xcore.ctl4 xdut.xcore.ctlb4 xdut.xcore.xdrv4.inb dcguide_drv
XGDE4 gs4 s xdut.xcore.xdrv4_x xdut.xcore.xdrv4_y xdut.xcore.xdrv4_na xdut.xcore.xdrv4_nb xdut.xcore.xdrv4_ia xdut.xcore.xdrv4_ib xdut.xcore.ctl4 xdut.xcore.ctlb4 xdut.xcore.xdrv4_inb dcguide_drv
XGDS5 gs5 s xdut.xcore.xdrv5.x xdut.xcore.xdrv5.y xdut.xcore.xdrv5.na xdut.xcore.xdrv5.nb xdut.xcore.xdrv5.ia xdut.xcore.xdrv5.ib xdut.xcore.ctl5 xdut.xcore.ctlb5 xdut.xcore.xdrv5.inb dcguide_drv
XGDE5 gs5 s xdut.xcore.xdrv5_x xdut.xcore.xdrv5_y xdut.xcore.xdrv5_na xdut.xcore.xdrv5_nb xdut.xcore.xdrv5_ia xdut.xcore.xdrv5_ib xdut.xcore.ctl5 xdut.xcore.ctlb5 xdut.xcore.xdrv5_inb dcguide_drv
XGDS6 gs6 s xdut.xcore.xdrv6.x xdut.xcore.xdrv6.y xdut.xcore.xdrv6.na xdut.xcore.xdrv6.nb xdut.xcore.xdrv6.ia xdut.xcore.xdrv6.ib xdut.xcore.ctl6 xdut.xcore.ctlb6 xdut.xcore.xdrv6.inb dcguide_drv
XGDE6 gs6 s xdut.xcore.xdrv6_x xdut.xcore.xdrv6_y xdut.xcore.xdrv6_na xdut.xcore.xdrv6_nb xdut.xcore.xdrv6_ia xdut.xcore.xdrv6_ib xdut.xcore.ctl6 xdut.xcore.ctlb6 xdut.xcore.xdrv6_inb dcguide_drv
XGR0 xdut.xcore.p0 xdut.xcore.q0 s c dcguide_rail w=1
XGR1 xdut.xcore.p1 xdut.xcore.q1 s c dcguide_rail w=2
XGR2 xdut.xcore.p2 xdut.xcore.q2 s c dcguide_rail w=4
XGR3 xdut.xcore.p3 xdut.xcore.q3 s c dcguide_rail w=8
XGR4 xdut.xcore.p4 xdut.xcore.q4 s c dcguide_rail w=16
XGR5 xdut.xcore.p5 xdut.xcore.q5 s c dcguide_rail w=32
XGR6 xdut.xcore.p6 xdut.xcore.q6 s c dcguide_rail w=64
