* driver bench: bit 6's driver at bit 6's load

.include ../ip/ogl_driver.sp
.include ../ip/ogl_dpdt.sp
.include ../ip/ogl_comp.sp

* ---- case c: the corner's supplies, ramped from 0 so the latches start from a unique point;
* IN from a kit cell through 200 Ohm, as the stepper drives the pins
VDDHC vddhc 0 PWL(0 0 1u {vdd})
VDDLC vddlc 0 PWL(0 0 1u {vddl})
VINC insc 0 PWL(0 0 2.5u 0 2.5002u {vddl} 4u {vddl} 4.0002u 0)
RINC insc inac 200
XBINC inc inac vddlc 0 sg13g2_buf_2
XDRVC vddhc vddlc 0 inc ctlc ctlbc ogl_driver wp=336u wn=144u
* gate lines: bit 6's drawn ctl6 and ctlb6 carry 520 fF of wiring each (extracted)
XCWCC ctlc 0 cparasitic c=520f
XCWBC ctlbc 0 cparasitic c=520f
XSWC vrefl vrefh ctlc ctlbc pc qc 0 ogl_dpdt w=960u l=0.6u ng=96
XCMPC ctlc ctlbc pc qc vddhc 0 ogl_comp
XRPC1 pc pc1 0 rppd w=2u l=77u
XRPC2 pc1 nlad 0 rppd w=2u l=77u
XRQC1 qc qc1 0 rppd w=2u l=77u
XRQC2 qc1 nlad 0 rppd w=2u l=77u

* ---- case x: VDDH 3.6 V against VDDL 1.08 V, the weakest shifter pull-down against the strongest pMOS
VDDHX vddhx 0 PWL(0 0 1u 3.6)
VDDLX vddlx 0 PWL(0 0 1u 1.08)
VINX insx 0 PWL(0 0 2.5u 0 2.5002u 1.08 4u 1.08 4.0002u 0)
RINX insx inax 200
XBINX inx inax vddlx 0 sg13g2_buf_2
XDRVX vddhx vddlx 0 inx ctlx ctlbx ogl_driver wp=336u wn=144u
XCWCX ctlx 0 cparasitic c=520f
XCWBX ctlbx 0 cparasitic c=520f
XSWX vrefl vrefh ctlx ctlbx px qx 0 ogl_dpdt w=960u l=0.6u ng=96
XCMPX ctlx ctlbx px qx vddhx 0 ogl_comp
XRPX1 px px1 0 rppd w=2u l=77u
XRPX2 px1 nlad 0 rppd w=2u l=77u
XRQX1 qx qx1 0 rppd w=2u l=77u
XRQX2 qx1 nlad 0 rppd w=2u l=77u

* ---- cases h and l: VDDH first, VDDL later (and down again)
VDDHO vddho 0 PWL(0 0 1u {vdd})
VDDLO vddlo 0 PWL(0 0 4u 0 5u {vddl} 7u {vddl} 8u 0)
EINH insh 0 vddlo 0 1
RINH insh inah 200
XBINH inh inah vddlo 0 sg13g2_buf_2
XDRVH vddho vddlo 0 inh ctlh ctlbh ogl_driver wp=336u wn=144u
XCWCH ctlh 0 cparasitic c=520f
XCWBH ctlbh 0 cparasitic c=520f
XSWH vrefl vrefh ctlh ctlbh ph qh 0 ogl_dpdt w=960u l=0.6u ng=96
XCMPH ctlh ctlbh ph qh vddho 0 ogl_comp
XRPH ph nlad 0 rppd w=2u l=154u
XRQH qh nlad 0 rppd w=2u l=154u
VINL insl 0 0
RINL insl inal 200
XBINL inl inal vddlo 0 sg13g2_buf_2
XDRVL vddho vddlo 0 inl ctll ctlbl ogl_driver wp=336u wn=144u
XCWCL ctll 0 cparasitic c=520f
XCWBL ctlbl 0 cparasitic c=520f
XSWL vrefl vrefh ctll ctlbl pl ql 0 ogl_dpdt w=960u l=0.6u ng=96
XCMPL ctll ctlbl pl ql vddho 0 ogl_comp
XRPL pl nlad 0 rppd w=2u l=154u
XRQL ql nlad 0 rppd w=2u l=154u

* ---- references through 5 Ohm each, the ladder node the legs return to
VRH vrh_src 0 1.1
RRH vrh_src vrefh 5
VRL vrl_src 0 0.5
RRL vrl_src vrefl 5
VLAD nlad 0 0.8

.control
set num_threads=1
save time v(inc) v(ctlc) v(ctlbc) v(inx) v(ctlx) v(ctlbx) v(ctlh) v(ctlbh) v(ctll) v(ctlbl) v(vddlo)
tran 0.5n 9u
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata driver.txt v(inc) v(ctlc) v(ctlbc) v(inx) v(ctlx) v(ctlbx) v(ctlh) v(ctlbh) v(ctll) v(ctlbl) v(vddlo)
.endc
.end
