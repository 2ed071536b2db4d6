* noise bench: bias and buffer at unity gain, fed by the ladder's Thevenin source at mid-scale
.include inc/supplies.inc
.include inc/load.inc

VPDS pds 0 0
RPDS pds pda 200
XBPD pd pda vddl 0 sg13g2_buf_2

* the ladder at code 64: one rppd unit (its R and its noise)
VIN vin 0 dc 0.80234375 ac 1
XRIN vin inp 0 rppd w=2u l=77u

Xbias vddh vddl 0 pd pb pdh ogl_bias
Xbuf vddh 0 pb pdh inp out vrefl out ogl_buffer

.nodeset v(pb)={vdd-1.07} v(pdh)=0 v(xbias.pdhb)={vdd} v(xbias.na)=1.27 v(xbias.nr)=0.26
.nodeset v(xbias.st)=0 v(xbias.xsh.inb)={vddl} v(xbias.xsh.x)={vdd} v(xbias.xsh.y)=0
.nodeset v(xbuf.t)=0 v(xbuf.live)={vdd} v(xbuf.liveb)=0 v(xbuf.tail)=2.05 v(xbuf.s1)=1.8
.nodeset v(xbuf.s2)=1.8 v(xbuf.d1)=0.92 v(xbuf.n1)=0.92 v(out)=0.80234375

.control
set num_threads=1
op
noise v(out) vin dec 20 1 10meg 1
setplot noise1
* dec 20 from 1 Hz: point 60 is 1 kHz, point 100 is 100 kHz
let f_1k = frequency[60]
let f_100k = frequency[100]
let en_1k = onoise_spectrum[60]
let en_100k = onoise_spectrum[100]
echo "f_1k $&f_1k" > noise.txt
echo "f_100k $&f_100k" >> noise.txt
echo "en_1k $&en_1k" >> noise.txt
echo "en_100k $&en_100k" >> noise.txt
setplot noise2
let total = onoise_total
echo "total $&total" >> noise.txt
.endc
.end
