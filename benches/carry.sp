* carry bench: the worst one-code steps of the walk, each way, through the real drivers, buffer and 5 pF
.include inc/supplies_ramp.inc
.include inc/load.inc
.include inc/codes.inc
.include ../ip/olegrayladder.sp

Xdut vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 pd out olegrayladder

* codes (Gray pins): 63 (0100000) from the start; 5.5 us 64 (g6 up), 6.0 63 (g6 down);
* 6.5 32 (g4 up, a jump); 8.0 31 (g5 down), 8.5 32 (g5 up); 9.0 96 (g6 up, g5 down, a jump);
* 10.5 95 (g5 up), 11.0 96 (g5 down); 11.5 16 (g6 down, g3 up, a jump); 13.0 15 (g4 down),
* 13.5 16 (g4 up); end 14.0 us. Steps held one clock (0.5 us), jumps 1.5 us.
VGS6 gs6 0 PWL(0 0 5.5u 0 5.5003u {vddl} 6u {vddl} 6.0003u 0 9u 0 9.0003u {vddl} 11.5u {vddl} 11.5003u 0)
VGS5 gs5 0 PWL(0 {vddl} 8u {vddl} 8.0003u 0 8.5u 0 8.5003u {vddl} 9u {vddl} 9.0003u 0 10.5u 0 10.5003u {vddl} 11u {vddl} 11.0003u 0)
VGS4 gs4 0 PWL(0 0 6.5u 0 6.5003u {vddl} 13u {vddl} 13.0003u 0 13.5u 0 13.5003u {vddl})
VGS3 gs3 0 PWL(0 0 11.5u 0 11.5003u {vddl})
VGS2 gs2 0 0
VGS1 gs1 0 0
VGS0 gs0 0 0
* PD high through the supply ramp, released at 2 us
VPDS pds 0 PWL(0 {vddl} 2u {vddl} 2.0003u 0)

.control
set num_threads=1
save v(out) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(vddl) v(xdut.lad) v(vrefh) v(vrefl)
+ v(xdut.xcore.p6) v(xdut.xcore.q6) v(xdut.xcore.p5) v(xdut.xcore.q5) v(xdut.xcore.ctl6) v(xdut.xcore.ctlb6)
+ v(xdut.xcore.ctl5) v(xdut.xcore.ctlb5)
tran 1n 14u 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata carry.txt v(out) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(vddl) v(xdut.lad) v(vrefh) v(vrefl)
+ v(xdut.xcore.p6) v(xdut.xcore.q6) v(xdut.xcore.p5) v(xdut.xcore.q5) v(xdut.xcore.ctl6) v(xdut.xcore.ctlb6)
+ v(xdut.xcore.ctl5) v(xdut.xcore.ctlb5)
.endc
.end
