* stability bench: the buffer's loop broken by a Tian probe between OUT and INN
.include inc/supplies.inc
.include inc/load.inc

* PD low: the stepper's output cell (kit buffer on VDDL) through 200 Ohm
VPDS pds 0 0
RPDS pds pda 200
XBPD pd pda vddl 0 sg13g2_buf_2

* the ladder's Thevenin source at the code's level: one rppd unit (~10 kOhm, the ladder's R)
.param lvl=0.80234375
VIN vin 0 {lvl}
XRIN vin inp 0 rppd w=2u l=77u

Xbias vddh vddl 0 pd pb pdh ogl_bias
Xbuf vddh 0 pb pdh inp inn vrefl out ogl_buffer
* the top's estimated wire loads between the blocks
XCWLAD inp 0 cparasitic c=15f
XCWPB pb vddh cparasitic c=20f
XCWPDH pdh 0 cparasitic c=20f
XCWOUT out 0 cparasitic c=10f

* the probe: a 0 V source in the loop (+ at INN) and a 0 A current source into OUT
VPR inn out dc 0 ac 1
IPR 0 out dc 0 ac 0

* first guesses: the PD shifter with PD low, the bias loop on its live branch (typical values),
* the buffer at its working point for the level
.nodeset v(pb)={vdd-1.07} v(pdh)=0 v(xbias.pdhb)={vdd} v(xbias.na)=1.27 v(xbias.nr)=0.26
.nodeset v(xbias.st)=0 v(xbias.xsh.inb)={vddl} v(xbias.xsh.x)={vdd} v(xbias.xsh.y)=0
.nodeset v(xbuf.t)=0 v(xbuf.live)={vdd} v(xbuf.liveb)=0 v(xbuf.tail)={lvl+1.25} v(xbuf.s1)={lvl+1.0}
.nodeset v(xbuf.s2)={lvl+1.0} v(xbuf.d1)=0.92 v(xbuf.n1)=0.92 v(out)={lvl} v(inn)={lvl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
echo "" > offset.txt
* codes 0, 64 and 127: the input range's two ends and mid-scale
foreach code 0 64 127
  let lv = 0.5 + 0.6*(2*$code + 1)/256
  alterparam lvl = $&lv
  reset
  op
  let offset_mv = 1000*(v(out) - v(inp))
  echo "offset_mv $code $&offset_mv" >> offset.txt
  ac dec 40 1 1g
  set vinj = $curplot
  alter vpr acmag=0
  alter ipr acmag=1
  ac dec 40 1 1g
  * T = (Tv Ti - 1)/(Tv + Ti + 2), Tv = -vx/vy, Ti = ix/iy, multiplied out by vy iy
  let vx = {$vinj}.v(out)
  let vy = {$vinj}.v(inn)
  let iy = -i(vpr)
  let ix = 1 - iy
  let tloop = (-vx*ix - vy*iy)/(-vx*iy + vy*ix + 2*vy*iy)
  let t_re = real(tloop)
  let t_im = imag(tloop)
  wrdata stability_{$code}.txt t_re t_im
  alter vpr acmag=1
  alter ipr acmag=0
end
.endc
.end
