* model bench: the buffer's slew, a step from code 0 to code 127 and back
.include inc/supplies.inc
.include inc/load.inc

* PD low: the stepper's output cell (kit buffer on VDDL) through 200 Ohm
VPDS pds 0 0
RPDS pds pda 200
XBPD pd pda vddl 0 sg13g2_buf_2

* the ladder's Thevenin source: one rppd unit (~10 kOhm, the ladder's R), code 0 -> 127 -> 0
VIN vin 0 pwl(0 0.50234375 3u 0.50234375 3.001u 1.09765625 7u 1.09765625 7.001u 0.50234375)
XRIN vin inp 0 rppd w=2u l=77u

Xbias vddh vddl 0 pd pb pdh ogl_bias
Xbuf vddh 0 pb pdh inp out vrefl out ogl_buffer
* the top's estimated wire loads between the blocks
XCWLAD inp 0 cparasitic c=15f
XCWPB pb vddh cparasitic c=20f
XCWPDH pdh 0 cparasitic c=20f
XCWOUT out 0 cparasitic c=10f

* first guesses: the bias live, the buffer at code 0
.nodeset v(pb)={vdd-1.07} v(pdh)=0 v(xbias.pdhb)={vdd} v(xbias.na)=1.27 v(xbias.nr)=0.26
.nodeset v(xbias.st)=0 v(xbias.xsh.inb)={vddl} v(xbias.xsh.x)={vdd} v(xbias.xsh.y)=0
.nodeset v(xbuf.t)=0 v(xbuf.live)={vdd} v(xbuf.liveb)=0 v(xbuf.tail)=1.75 v(xbuf.s1)=1.5
.nodeset v(xbuf.s2)=1.5 v(xbuf.d1)=0.92 v(xbuf.n1)=0.92 v(out)=0.50234375

.control
set num_threads=1
save v(out) v(vin)
tran 1n 11u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata slew.txt v(out) v(vin)
.endc
.end
