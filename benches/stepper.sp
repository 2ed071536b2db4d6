* stepper bench: the stepper in d_cosim on the model, seeded targets, direct loads and pd_req pulses
.include inc/supplies.inc
.include inc/load.inc
.include inc/stepper.inc
.include inc/stepper_stim.inc

.model ogl olegrayladder
Ndac vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 pd out ogl

* the AVS controller's clock; its other outputs are in inc/stepper_stim.inc
VCLK clks 0 PULSE(0 {vddl} 250n 0.3n 0.3n 249.7n 500n)

.control
set num_threads=1
* trtol 7 as without XSPICE devices
set xtrtol=7
save v(out) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(pd) v(ready) v(pdreq) v(direct) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(clk) v(vddl)
echo stop_time = $&tstop
tran 1n $&tstop 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata stepper.txt v(out) v(g0) v(g1) v(g2) v(g3) v(g4) v(g5) v(g6) v(pd) v(ready) v(pdreq) v(direct) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(clk) v(vddl)
.endc
.end
