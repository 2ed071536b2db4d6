* Operating-point guesses for the seven switch drivers of the core alone (Xcore), as .nodeset from the Gray pin
* parameters pg0..pg6 (0 or 1) that the deck sets per code (alterparam, then reset and op).
* Each driver holds a cross-coupled shifter and a NOR latch: from a zero start ngspice's gmin and
* source stepping fail on them (see the design failures), so each op is told which side every latch
* is on. A nodeset is only a start: with its input driven each latch has one state, the circuit's.
* Written by benches/inc/make_nodeset.py from the driver's node names (x y na nb ia ib inb, ctl, ctlb).
.param pg0=0 pg1=0 pg2=0 pg3=0 pg4=0 pg5=0 pg6=0
.nodeset v(xcore.xdrv0.x)={vdd*(1-pg0)} v(xcore.xdrv0.y)={vdd*pg0} v(xcore.xdrv0.na)={vdd*pg0} v(xcore.xdrv0.nb)={vdd*(1-pg0)}
+ v(xcore.xdrv0.ia)={vdd*(1-pg0)} v(xcore.xdrv0.ib)={vdd*pg0} v(xcore.ctl0)={vdd*pg0} v(xcore.ctlb0)={vdd*(1-pg0)} v(xcore.xdrv0.inb)={vddl*(1-pg0)}
.nodeset v(xcore.xdrv1.x)={vdd*(1-pg1)} v(xcore.xdrv1.y)={vdd*pg1} v(xcore.xdrv1.na)={vdd*pg1} v(xcore.xdrv1.nb)={vdd*(1-pg1)}
+ v(xcore.xdrv1.ia)={vdd*(1-pg1)} v(xcore.xdrv1.ib)={vdd*pg1} v(xcore.ctl1)={vdd*pg1} v(xcore.ctlb1)={vdd*(1-pg1)} v(xcore.xdrv1.inb)={vddl*(1-pg1)}
.nodeset v(xcore.xdrv2.x)={vdd*(1-pg2)} v(xcore.xdrv2.y)={vdd*pg2} v(xcore.xdrv2.na)={vdd*pg2} v(xcore.xdrv2.nb)={vdd*(1-pg2)}
+ v(xcore.xdrv2.ia)={vdd*(1-pg2)} v(xcore.xdrv2.ib)={vdd*pg2} v(xcore.ctl2)={vdd*pg2} v(xcore.ctlb2)={vdd*(1-pg2)} v(xcore.xdrv2.inb)={vddl*(1-pg2)}
.nodeset v(xcore.xdrv3.x)={vdd*(1-pg3)} v(xcore.xdrv3.y)={vdd*pg3} v(xcore.xdrv3.na)={vdd*pg3} v(xcore.xdrv3.nb)={vdd*(1-pg3)}
+ v(xcore.xdrv3.ia)={vdd*(1-pg3)} v(xcore.xdrv3.ib)={vdd*pg3} v(xcore.ctl3)={vdd*pg3} v(xcore.ctlb3)={vdd*(1-pg3)} v(xcore.xdrv3.inb)={vddl*(1-pg3)}
.nodeset v(xcore.xdrv4.x)={vdd*(1-pg4)} v(xcore.xdrv4.y)={vdd*pg4} v(xcore.xdrv4.na)={vdd*pg4} v(xcore.xdrv4.nb)={vdd*(1-pg4)}
+ v(xcore.xdrv4.ia)={vdd*(1-pg4)} v(xcore.xdrv4.ib)={vdd*pg4} v(xcore.ctl4)={vdd*pg4} v(xcore.ctlb4)={vdd*(1-pg4)} v(xcore.xdrv4.inb)={vddl*(1-pg4)}
.nodeset v(xcore.xdrv5.x)={vdd*(1-pg5)} v(xcore.xdrv5.y)={vdd*pg5} v(xcore.xdrv5.na)={vdd*pg5} v(xcore.xdrv5.nb)={vdd*(1-pg5)}
+ v(xcore.xdrv5.ia)={vdd*(1-pg5)} v(xcore.xdrv5.ib)={vdd*pg5} v(xcore.ctl5)={vdd*pg5} v(xcore.ctlb5)={vdd*(1-pg5)} v(xcore.xdrv5.inb)={vddl*(1-pg5)}
.nodeset v(xcore.xdrv6.x)={vdd*(1-pg6)} v(xcore.xdrv6.y)={vdd*pg6} v(xcore.xdrv6.na)={vdd*pg6} v(xcore.xdrv6.nb)={vdd*(1-pg6)}
+ v(xcore.xdrv6.ia)={vdd*(1-pg6)} v(xcore.xdrv6.ib)={vdd*pg6} v(xcore.ctl6)={vdd*pg6} v(xcore.ctlb6)={vdd*(1-pg6)} v(xcore.xdrv6.inb)={vddl*(1-pg6)}
