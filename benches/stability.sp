* olegrayladder stability bench: the buffer's unity-gain loop, broken by a Tian probe between OUT and INN
* The bias (ogl_bias) feeds the buffer (ogl_buffer) as in the top; PD low through a kit buffer on VDDL.
* INP sees the ladder at a mid code: two 20 kOhm strings of rppd units from VREFH and VREFL give
* (1.1 + 0.5)/2 = 0.8 V behind 10 kOhm, the ladder's Thevenin resistance.
* The loop: OUT (driver side, with the 5 pF load) -> VPR (0 V) -> INN (the input pair's gate).
* Two AC runs (Middlebrook's double injection, in Tian's form with a voltage and a current probe):
*   1  VPR ac 1, IPR ac 0:  Tv = -v(out)/v(inn)          (voltage return ratio)
*   2  VPR ac 0, IPR ac 1 into OUT: iy = current OUT -> INN through VPR, ix = 1 - iy into the
*      amplifier's output, Ti = ix/iy                    (current return ratio)
*   T = (Tv Ti - 1)/(Tv + Ti + 2), the loop's return ratio (closed loop = A/(1 + T)),
*   written with Tv and Ti multiplied out so no division by the near-zero gate current iy.
* Written to stability.txt (frequency, real and imaginary part of T) for measure/stability.py.
* The operating point also gives the buffer's output offset in unity gain (VPR is 0 V at DC, so
* INN = OUT): OUT - INP in mV, written to offset.txt; with mismatch samples it is the random offset.
.include inc/supplies.inc
.include inc/load.inc

* PD low: the stepper's output cell (kit buffer on VDDL) through 200 Ohm
VPDS pds 0 0
RPDS pds pda 200
XBPD pd pda vddl 0 sg13g2_buf_2

* the ladder's Thevenin source at a mid code: 2 x 2 rppd units of ~10 kOhm from each reference
XRH1 vrefh nh 0 rppd w=2u l=77u
XRH2 nh inp 0 rppd w=2u l=77u
XRL1 vrefl nl 0 rppd w=2u l=77u
XRL2 nl inp 0 rppd w=2u l=77u

Xbias vddh vddl 0 pd pb pdh ogl_bias
Xbuf vddh 0 pb pdh inp inn vrefl out ogl_buffer
* the top's estimated wire loads between the blocks
XCWLAD inp 0 cparasitic c=15f
XCWPB pb vddh cparasitic c=20f
XCWPDH pdh 0 cparasitic c=20f
XCWOUT out 0 cparasitic c=10f

* the Tian probe: a 0 V source in the loop (+ at INN) and a 0 A current source into OUT
VPR inn out dc 0 ac 1
IPR 0 out dc 0 ac 0

* The operating point: the PD shifter is a latch and the bias a loop with two solutions, so
* ngspice's gmin and source stepping fail from zero and it would fall back to a transient
* operating point (the measure refuses it). These guesses put the latch in its PD-low state, the
* bias on its live branch and the buffer at its working point; the solver converges from them.
* Values from a typical run: PB ~1.07 V below VDDH, the diode NA ~1.27 V, rhigh at 0.26 V.
.nodeset v(pb)={vdd-1.07} v(pdh)=0 v(xbias.pdhb)={vdd} v(xbias.na)=1.27 v(xbias.nr)=0.26
.nodeset v(xbias.st)=0 v(xbias.xsh.inb)={vddl} v(xbias.xsh.x)={vdd} v(xbias.xsh.y)=0
.nodeset v(xbias.xsh.sx)={vdd} v(xbias.xsh.sy)={vdd} v(xbias.xsh.pa)={vdd} v(xbias.xsh.pb)={vdd}
.nodeset v(xbias.xsh.na)=0 v(xbias.xsh.nb)={vdd} v(xbias.xsh.ia)={vdd} v(xbias.xsh.ib)=0
.nodeset v(xbuf.t)=0 v(xbuf.live)={vdd} v(xbuf.liveb)=0 v(xbuf.tail)={vdd-1.25} v(xbuf.s1)={vdd-1.55}
.nodeset v(xbuf.s2)={vdd-1.55} v(xbuf.d1)=0.92 v(xbuf.n1)=0.92 v(out)=0.8 v(inn)=0.8

.control
set num_threads=1
op
print v(out) v(inp) v(pb)
let offset_mv = 1000*(v(out) - v(inp))
echo "offset_mv $&offset_mv" > offset.txt
ac dec 40 1 1g
alter vpr acmag=0
alter ipr acmag=1
ac dec 40 1 1g
* ac1: voltage injection; ac2: current injection
let vx = ac1.v(out)
let vy = ac1.v(inn)
let iy = -ac2.i(vpr)
let ix = 1 - iy
* T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -vx/vy and Ti = ix/iy, times vy iy above and below
let tloop = (-vx*ix - vy*iy)/(-vx*iy + vy*ix + 2*vy*iy)
let t_re = real(tloop)
let t_im = imag(tloop)
let freq = real(ac2.frequency)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata stability.txt t_re t_im
.endc
.end
