* vddl_late bench: VDDH up while VDDL is absent, then VDDL late
VDDH vddh 0 PWL(0 0 1u {vdd})
VDDL vddl 0 PWL(0 0 20u 0 21u {vddl})
VRL vrl_src 0 0.5
RRL vrl_src vrefl 5
.include inc/load.inc

* PD: the stepper's output cell on VDDL with pd asserted (reset holds it), so PD rises with VDDL
RPDS vddl pda 200
XBPD pd pda vddl 0 sg13g2_buf_2

* the buffer's input: the ladder's Thevenin (one rppd unit) at mid-scale
VIN vin 0 0.8
XRIN vin inp 0 rppd w=2u l=77u

Xbias vddh vddl 0 pd pb pdh ogl_bias
Xbuf vddh 0 pb pdh inp out vrefl out ogl_buffer
* the top's estimated wire loads between the blocks
XCWLAD inp 0 cparasitic c=15f
XCWPB pb vddh cparasitic c=20f
XCWPDH pdh 0 cparasitic c=20f
XCWOUT out 0 cparasitic c=10f

* OUT at 1.0 V when VDDH starts up (a level the output held before)
.ic v(out)=1.0
* every node would sit at 0 V with VDDH and VDDL at 0 but for the references' nets; 1e15 Ohm on
* each node gives them a value at -20 C (3 fA at 3 V; it holds nothing up)
.option rshunt=1e15

.control
set num_threads=1
save time v(vddh) v(vddl) v(out) v(vrefl) v(pdh) i(vddh)
tran 5n 25u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata vddl_late.txt v(vddh) v(vddl) v(out) v(vrefl) v(pdh) i(vddh)
.endc
.end
