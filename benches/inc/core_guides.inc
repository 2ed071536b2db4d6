* Guides (inc/dc_sweep.inc) on the core alone (Xcore):
* each driver's latches from its Gray pin, each DPDT's rails from the code's binary bits.
* Written by benches/inc/make_guides.py from the driver's node names (x y na nb ia ib inb, ctl,
* ctlb) and the core's rails (p, q). A driver's nodes are guided under both names: xdrv0.x in the
* schematic, xdrv0_x in the extracted core (the other name's guides then hold only themselves).
XGDS0 gs0 s xcore.xdrv0.x xcore.xdrv0.y xcore.xdrv0.na xcore.xdrv0.nb xcore.xdrv0.ia xcore.xdrv0.ib xcore.ctl0 xcore.ctlb0 xcore.xdrv0.inb dcguide_drv
XGDE0 gs0 s xcore.xdrv0_x xcore.xdrv0_y xcore.xdrv0_na xcore.xdrv0_nb xcore.xdrv0_ia xcore.xdrv0_ib xcore.ctl0 xcore.ctlb0 xcore.xdrv0_inb dcguide_drv
XGDS1 gs1 s xcore.xdrv1.x xcore.xdrv1.y xcore.xdrv1.na xcore.xdrv1.nb xcore.xdrv1.ia xcore.xdrv1.ib xcore.ctl1 xcore.ctlb1 xcore.xdrv1.inb dcguide_drv
XGDE1 gs1 s xcore.xdrv1_x xcore.xdrv1_y xcore.xdrv1_na xcore.xdrv1_nb xcore.xdrv1_ia xcore.xdrv1_ib xcore.ctl1 xcore.ctlb1 xcore.xdrv1_inb dcguide_drv
XGDS2 gs2 s xcore.xdrv2.x xcore.xdrv2.y xcore.xdrv2.na xcore.xdrv2.nb xcore.xdrv2.ia xcore.xdrv2.ib xcore.ctl2 xcore.ctlb2 xcore.xdrv2.inb dcguide_drv
XGDE2 gs2 s xcore.xdrv2_x xcore.xdrv2_y xcore.xdrv2_na xcore.xdrv2_nb xcore.xdrv2_ia xcore.xdrv2_ib xcore.ctl2 xcore.ctlb2 xcore.xdrv2_inb dcguide_drv
XGDS3 gs3 s xcore.xdrv3.x xcore.xdrv3.y xcore.xdrv3.na xcore.xdrv3.nb xcore.xdrv3.ia xcore.xdrv3.ib xcore.ctl3 xcore.ctlb3 xcore.xdrv3.inb dcguide_drv
XGDE3 gs3 s xcore.xdrv3_x xcore.xdrv3_y xcore.xdrv3_na xcore.xdrv3_nb xcore.xdrv3_ia xcore.xdrv3_ib xcore.ctl3 xcore.ctlb3 xcore.xdrv3_inb dcguide_drv
XGDS4 gs4 s xcore.xdrv4.x xcore.xdrv4.y xcore.xdrv4.na xcore.xdrv4.nb xcore.xdrv4.ia xcore.xdrv4.ib xcore.ctl4 xcore.ctlb4 xcore.xdrv4.inb dcguide_drv
XGDE4 gs4 s xcore.xdrv4_x xcore.xdrv4_y xcore.xdrv4_na xcore.xdrv4_nb xcore.xdrv4_ia xcore.xdrv4_ib xcore.ctl4 xcore.ctlb4 xcore.xdrv4_inb dcguide_drv
XGDS5 gs5 s xcore.xdrv5.x xcore.xdrv5.y xcore.xdrv5.na xcore.xdrv5.nb xcore.xdrv5.ia xcore.xdrv5.ib xcore.ctl5 xcore.ctlb5 xcore.xdrv5.inb dcguide_drv
XGDE5 gs5 s xcore.xdrv5_x xcore.xdrv5_y xcore.xdrv5_na xcore.xdrv5_nb xcore.xdrv5_ia xcore.xdrv5_ib xcore.ctl5 xcore.ctlb5 xcore.xdrv5_inb dcguide_drv
XGDS6 gs6 s xcore.xdrv6.x xcore.xdrv6.y xcore.xdrv6.na xcore.xdrv6.nb xcore.xdrv6.ia xcore.xdrv6.ib xcore.ctl6 xcore.ctlb6 xcore.xdrv6.inb dcguide_drv
XGDE6 gs6 s xcore.xdrv6_x xcore.xdrv6_y xcore.xdrv6_na xcore.xdrv6_nb xcore.xdrv6_ia xcore.xdrv6_ib xcore.ctl6 xcore.ctlb6 xcore.xdrv6_inb dcguide_drv
XGR0 xcore.p0 xcore.q0 s c dcguide_rail w=1
XGR1 xcore.p1 xcore.q1 s c dcguide_rail w=2
XGR2 xcore.p2 xcore.q2 s c dcguide_rail w=4
XGR3 xcore.p3 xcore.q3 s c dcguide_rail w=8
XGR4 xcore.p4 xcore.q4 s c dcguide_rail w=16
XGR5 xcore.p5 xcore.q5 s c dcguide_rail w=32
XGR6 xcore.p6 xcore.q6 s c dcguide_rail w=64
