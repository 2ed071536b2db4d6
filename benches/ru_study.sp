* ru_study bench: the unit-resistance study of design review R2-R4, ogl_core alone at one corner
* (run at tt: make ru-study). Three units, each with its switches and drivers resized so that
* Ron/R stays that of the product (ws scales as 1/R):
*    5 kOhm  rppd w = 3 um, l = 57.5 um (172 um2)   ws = 2880 um
*   10 kOhm  rppd w = 2 um, l = 77 um  (154 um2)    ws = 1440 um  (the product)
*   20 kOhm  rppd w = 2 um, l = 154 um (308 um2)    ws = 720 um
* (every unit keeps the 100 um2 area floor; a 5 kOhm unit 2 um wide would have only 77 um2).
* For each unit:
*   DC: the 128 codes as operating points, as the core_dc bench does (pins through kit cells,
*       references through 5 Ohm, no mismatch): codes_5k.txt, codes_10k.txt, codes_20k.txt
*       for the switch-only DNL and the superposition (measure/ru_study.py).
*   Transient: supplies ramp from 0 over 1 us, G5 set at 1.5 us (code 63 = Gray 0100000), G6
*       toggled at 3 us (-> 64) and 4.5 us (-> 63); the excursion beyond the two settled end
*       values (read 50 ns before each next edge) within each step, the larger of the two steps,
*       at the buffer output OUT (exc_mv_*k, the row's place) and at the ladder node LAD
*       (lad_exc_mv_*k, the unbuffered spike), and the carry step itself (carry_step_mv_*k).
* The circuit is the top's, written out so the core takes the study's parameters: bias, core and
* buffer with the top's wire loads, OUT into 5 pF (inc/load.inc), PD held low.
.include inc/codes.inc
.include inc/load.inc
.include inc/core_nodeset.inc
.include ../ip/ogl_bias.sp
.include ../ip/ogl_core.sp
.include ../ip/ogl_buffer.sp
.param lu_s=77u wu_s=2u ws_s=1440u

* supplies: DC values for the operating points, ramps from 0 for the transient
VDDH vddh 0 DC {vdd} PWL(0 0 1u {vdd})
VDDL vddl 0 DC {vddl} PWL(0 0 1u {vddl})
VRH vrh_src 0 1.1
RRH vrh_src vrefh 5
VRL vrl_src 0 0.5
RRL vrl_src vrefl 5

* as in the top (ip/olegrayladder.sp), the core with the study's unit
Xbias vddh vddl 0 pd pb pdh ogl_bias
Xcore vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 lad ogl_core lu={lu_s} wu={wu_s} ws={ws_s}
Xbuf vddh 0 pb pdh lad out vrefl out ogl_buffer
XCWLAD lad 0 cparasitic c=15f
XCWPB pb vddh cparasitic c=20f
XCWPDH pdh 0 cparasitic c=20f
XCWOUT out 0 cparasitic c=10f

* starting guesses for the operating points: the bias live, its PD shifter with PD low, the buffer
* near the code's ideal level (vo, set per code)
.param vo=0.50234375
.nodeset v(pb)={vdd-1.07} v(pdh)=0 v(xbias.pdhb)={vdd} v(xbias.na)=1.27 v(xbias.nr)=0.26
.nodeset v(xbias.st)=0 v(xbias.xsh.inb)={vddl} v(xbias.xsh.x)={vdd} v(xbias.xsh.y)=0
.nodeset v(xbias.xsh.na)=0 v(xbias.xsh.nb)={vdd} v(xbias.xsh.ia)={vdd} v(xbias.xsh.ib)=0
.nodeset v(xbuf.t)=0 v(xbuf.live)={vdd} v(xbuf.liveb)=0 v(xbuf.tail)={vo+1.25}
.nodeset v(xbuf.s1)={vo+0.95} v(xbuf.s2)={vo+0.95} v(xbuf.d1)=0.92 v(xbuf.n1)=0.92 v(lad)={vo} v(out)={vo}

* pin sources: the Gray bit pg(i) at the logic supply for the operating points; in the transient
* G5 rises at 1.5 us and G6 toggles at 3 us and 4.5 us (edges 0.2 ns before the kit cells)
VGS0 gs0 0 DC {pg0*vddl}
VGS1 gs1 0 DC {pg1*vddl}
VGS2 gs2 0 DC {pg2*vddl}
VGS3 gs3 0 DC {pg3*vddl}
VGS4 gs4 0 DC {pg4*vddl}
VGS5 gs5 0 DC {pg5*vddl} PWL(0 0 1.5u 0 1.5002u {vddl})
VGS6 gs6 0 DC {pg6*vddl} PWL(0 0 3u 0 3.0002u {vddl} 4.5u {vddl} 4.5002u 0)
VPDS pds 0 0

.control
set num_threads=1
set wr_singlescale
option numdgt=9
foreach ru 5 10 20
  if $ru = 5
    alterparam lu_s = 57.5u
    alterparam wu_s = 3u
    alterparam ws_s = 2880u
  end
  if $ru = 10
    alterparam lu_s = 77u
    alterparam wu_s = 2u
    alterparam ws_s = 1440u
  end
  if $ru = 20
    alterparam lu_s = 154u
    alterparam wu_s = 2u
    alterparam ws_s = 720u
  end
  * ---- DC: 128 operating points
  setplot new
  set acc = $curplot
  * the first vector of a plot is its scale: the codes 0..127
  let codes = vector(128)
  let vouts = vector(128)
  let b = 0
  while b < 128
    let b0 = b - 2*floor(b/2)
    let b1 = floor(b/2) - 2*floor(b/4)
    let b2 = floor(b/4) - 2*floor(b/8)
    let b3 = floor(b/8) - 2*floor(b/16)
    let b4 = floor(b/16) - 2*floor(b/32)
    let b5 = floor(b/32) - 2*floor(b/64)
    let b6 = floor(b/64)
    let q6 = b6
    let q5 = abs(b6 - b5)
    let q4 = abs(b5 - b4)
    let q3 = abs(b4 - b3)
    let q2 = abs(b3 - b2)
    let q1 = abs(b2 - b1)
    let q0 = abs(b1 - b0)
    alterparam pg6 = $&q6
    alterparam pg5 = $&q5
    alterparam pg4 = $&q4
    alterparam pg3 = $&q3
    alterparam pg2 = $&q2
    alterparam pg1 = $&q1
    alterparam pg0 = $&q0
    let vi = 0.5 + 0.6*(2*b + 1)/256
    alterparam vo = $&vi
    reset
    op
    strcmp same $curplot $acc
    if $same = 0
      echo "error: operating point failed at code $&b, unit $ru kOhm"
      quit 1
    end
    set opp = $curplot
    setplot $acc
    let vouts[b] = {$opp}.v(lad)
    destroy $opp
    let b = b + 1
  end
  setplot $acc
  setscale codes vouts
  wrdata codes_{$ru}k.txt vouts
  destroy $acc
  * ---- transient: the 63 <-> 64 carry, one Gray bit-6 toggle
  alterparam pg6 = 0
  alterparam pg5 = 0
  alterparam pg4 = 0
  alterparam pg3 = 0
  alterparam pg2 = 0
  alterparam pg1 = 0
  alterparam pg0 = 0
  reset
  save v(lad) v(out)
  tran 1n 6u
  foreach node lad out
    meas tran v63a find v($node) at=2.95u
    meas tran v64 find v($node) at=4.45u
    meas tran v63b find v($node) at=5.95u
    meas tran hi1 max v($node) from=3u to=4.45u
    meas tran lo1 min v($node) from=3u to=4.45u
    meas tran hi2 max v($node) from=4.5u to=5.95u
    meas tran lo2 min v($node) from=4.5u to=5.95u
    * max(a, b) = (a + b + |a - b|)/2, min(a, b) = (a + b - |a - b|)/2
    let top1 = (v63a + v64 + abs(v63a - v64))/2
    let bot1 = (v63a + v64 - abs(v63a - v64))/2
    let top2 = (v64 + v63b + abs(v64 - v63b))/2
    let bot2 = (v64 + v63b - abs(v64 - v63b))/2
    * each step's excursion beyond its band; the band holds both end values, so it is >= 0
    let up1 = hi1 - top1
    let dn1 = bot1 - lo1
    let exc1 = (up1 + dn1 + abs(up1 - dn1))/2
    let up2 = hi2 - top2
    let dn2 = bot2 - lo2
    let exc2 = (up2 + dn2 + abs(up2 - dn2))/2
    let exc = 1e3*(exc1 + exc2 + abs(exc1 - exc2))/2
    let step = (v64 - v63a)*1e3
    strcmp isout $node out
    if $isout = 0
      echo "exc_mv_{$ru}k = $&exc"
      echo "carry_step_mv_{$ru}k = $&step"
    else
      echo "lad_exc_mv_{$ru}k = $&exc"
    end
  end
  set tp = $curplot
  destroy $tp
end
.endc
.end
