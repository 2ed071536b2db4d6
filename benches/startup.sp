* startup bench: the bias loaded by the buffer, four cases

.param vin0 = 0.50234375
* logic and reference supplies, references through 5 Ohm
VDDL vddl 0 {vddl}
VRL vrl_src 0 0.5
RRL vrl_src vrefl 5

* case supplies
VDD1 vdd1 0 PWL(0 0 0.2u 0 1.2u {vdd})
VDD2 vdd2 0 PWL(0 0 0.2u 0 100.2u {vdd})
VDD3 vdd3 0 {vdd}
VDDR vddr 0 {vdd}
VDDRB vddrb 0 {vdd}

* PD of each copy from a kit buffer on VDDL through 200 Ohm (the stepper's output cell), real edges
VPD0 pds0 0 0
VPD3 pds3 0 PWL(0 {vddl} 5u {vddl} 5.002u 0)
RPD1 pds0 pda1 200
RPD2 pds0 pda2 200
RPD3 pds3 pda3 200
RPDR pds0 pdar 200
XBP1 pd1 pda1 vddl 0 sg13g2_buf_2
XBP2 pd2 pda2 vddl 0 sg13g2_buf_2
XBP3 pd3 pda3 vddl 0 sg13g2_buf_2
XBPR pdr pdar vddl 0 sg13g2_buf_2

* buffer inputs: the ladder's output (about its 10 kOhm Thevenin resistance) at a mid code, and at
* code 0 for case 3
VIN vin_src 0 0.8
VIN0 vin0_src 0 {vin0}
XRI1 vin_src inp1 0 rppd w=2u l=77u
XRI2 vin_src inp2 0 rppd w=2u l=77u
XRI3 vin0_src inp3 0 rppd w=2u l=77u
XRIR vin_src inpr 0 rppd w=2u l=77u

* the four copies; the buffer's loop closed OUT to INN as in the top, wire loads as the top's
Xb1 vdd1 vddl 0 pd1 pb1 pdh1 ogl_bias
Xu1 vdd1 0 pb1 pdh1 inp1 out1 vrefl out1 ogl_buffer
Xb2 vdd2 vddl 0 pd2 pb2 pdh2 ogl_bias
Xu2 vdd2 0 pb2 pdh2 inp2 out2 vrefl out2 ogl_buffer
Xb3 vdd3 vddl 0 pd3 pb3 pdh3 ogl_bias
Xu3 vdd3 0 pb3 pdh3 inp3 out3 vrefl out3 ogl_buffer
Xbr vddr vddl 0 pdr pbr pdhr ogl_bias
Xur vddrb 0 pbr pdhr inpr outr vrefl outr ogl_buffer
XCP1 pb1 vdd1 cparasitic c=20f
XCP2 pb2 vdd2 cparasitic c=20f
XCP3 pb3 vdd3 cparasitic c=20f
XCPR pbr vddrb cparasitic c=20f
XCH1 pdh1 0 cparasitic c=20f
XCH2 pdh2 0 cparasitic c=20f
XCH3 pdh3 0 cparasitic c=20f
XCHR pdhr 0 cparasitic c=20f
* the regulator's 5 pF input on each OUT (cap_cmim, 57.7 um square)
XCL1 out1 0 cap_cmim w=57.7u l=57.7u
XCL2 out2 0 cap_cmim w=57.7u l=57.7u
XCL3 out3 0 cap_cmim w=57.7u l=57.7u
XCLR outr 0 cap_cmim w=57.7u l=57.7u

* Cases 1 and 2 start with VDDH at 0 while VREFL and the inputs are up: their OUT and the input
* pair's tail then hang on leakage alone, and at -20 C the operating point did not converge (it
* fell back to a transient). A 1e15 Ohm shunt on every node (3 fA at 3 V, far below any junction's
* leakage at the hot corner) gives those nodes a value; no start-up is helped by 3 fA.
.option rshunt=1e15

* the reference copy starts from its live point: pMOS mirror on, nMOS diode up, its PD shifter
* with PD low and its buffer at work (values of a typical run; guesses, the solver moves them)
.nodeset v(pbr)={vdd-1.07} v(xbr.na)=1.27 v(xbr.nr)=0.26 v(xbr.st)=0 v(outr)=0.8
.nodeset v(pdhr)=0 v(xbr.pdhb)={vdd} v(xbr.xsh.x)={vdd} v(xbr.xsh.y)=0
.nodeset v(xur.live)={vdd} v(xur.liveb)=0
.nodeset v(xur.tail)={vdd-1.25} v(xur.d1)=0.92 v(xur.n1)=0.92 v(xur.t)=0
* case 3 starts powered down: its shifter with PDH at VDDH, mirrors off
.nodeset v(pdh3)={vdd} v(xb3.pdhb)=0 v(xb3.xsh.x)=0 v(xb3.xsh.y)={vdd}
.nodeset v(pb3)={vdd} v(xb3.na)=0
.nodeset v(xu3.t)={vdd} v(xu3.live)=0 v(xu3.liveb)={vdd}

.control
set num_threads=1
save time v(vdd1) v(vdd2) v(pd3) v(xb1.nr) v(xb2.nr) v(xb3.nr) v(xbr.nr) v(out3) v(inp3) i(vddr) i(vddrb)
tran 2n 110u 0 10n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.txt v(vdd1) v(vdd2) v(pd3) v(xb1.nr) v(xb2.nr) v(xb3.nr) v(xbr.nr) v(out3) v(inp3) i(vddr) i(vddrb)
.endc
.end
