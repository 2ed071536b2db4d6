* model records: the stepper (d_cosim) and the model through a long seeded code sequence
.include inc/supplies_ramp.inc
.include inc/load.inc
.include inc/stepper.inc

Xdut vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 pd out olegrayladder

* the sequence: VCLK, VRST, VT6..VT0, VDIR, VPDQ, to 995 us
* (written by measure/records_seq.py with its seed)
.include sequence.inc

.control
set num_threads=1
save v(out) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(pd) v(ready) v(vddl)
tran 1n 1000u 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata record.txt v(out) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(pd) v(ready) v(vddl)
.endc
.end
