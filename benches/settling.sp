* settling bench: one-code steps and the direct jumps 0 <-> 127
.include inc/supplies_ramp.inc
.include inc/load.inc
.include inc/codes.inc
.include ../ip/olegrayladder.sp

Xdut vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 pd out olegrayladder

* Gray code 63 = 0100000, 64 = 1100000, 0, 1 = 0000001, 127 = 1000000, 126 = 1000001
VGS6 gs6 0 PWL(0 0 6u 0 6.0003u {vddl} 7.5u {vddl} 7.5003u 0 16u 0 16.0003u {vddl} 23u {vddl} 23.0003u 0)
VGS5 gs5 0 PWL(0 {vddl} 9u {vddl} 9.0003u 0)
VGS4 gs4 0 0
VGS3 gs3 0 0
VGS2 gs2 0 0
VGS1 gs1 0 0
VGS0 gs0 0 PWL(0 0 13u 0 13.0003u {vddl} 14.5u {vddl} 14.5003u 0 20u 0 20.0003u {vddl} 21.5u {vddl} 21.5003u 0)
* PD high through the supply ramp, released at 2 us
VPDS pds 0 PWL(0 {vddl} 2u {vddl} 2.0003u 0)

.control
set num_threads=1
save v(out) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(vddl)
tran 1n 27u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata settling.txt v(out) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(vddl)
.endc
.end
