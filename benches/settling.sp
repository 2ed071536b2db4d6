* olegrayladder settling bench: one-code steps and the direct jumps 0 <-> 127 into 5 pF
* The DAC (Xdut, every analog block as transistors) takes its Gray code and PD from kit cells
* sg13g2_buf_2 on VDDL through 200 Ohm (benches/inc/codes.inc), as the stepper's output cells drive
* them, with 0.3 ns source edges. Supplies ramp up from 0 over the first microsecond
* (benches/inc/supplies_ramp.inc); PD is released at 2 us, as the stepper releases it after reset.
* Codes (binary; Gray pins that move):
*   0..6 us    63 (wake, 4 us after PD's release, and settle)
*   6.0 us     64       g6 rises: the major carry
*   7.5 us     63       g6 falls
*   9.0 us     0        g5 falls
*   13.0 us    1        g0 rises
*   14.5 us    0        g0 falls
*   16.0 us    127      g6 rises: the direct jump 0 -> 127 (one Gray edge)
*   20.0 us    126      g0 rises
*   21.5 us    127      g0 falls
*   23.0 us    0        g6 falls: the direct jump 127 -> 0
*   27.0 us    end
* Each step is held 1.5 us (the row is 300 ns), each jump 4 us (the row is 2 us), so the last 50 ns
* of every hold give its settled value. Written to settling.txt (time, OUT, g0..g6, VDDL) for
* measure/settle.py, which times each transition from its pin edge to +-0.5 LSB.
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
