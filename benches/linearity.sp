* linearity bench: the whole top Xdut (bias, core, buffer), 128 codes as DC operating points at
* the buffer output OUT (5 pF load, inc/load.inc). Gray pins and PD from kit cells sg13g2_buf_2 on
* VDDL through 200 Ohm (inc/codes.inc; PD held low), references through 5 Ohm each
* (inc/supplies.inc). For B = 0..127 the .control loop sets the pin parameters pg0..pg6 to Gray(B),
* resets the circuit (the run keeps its mismatch draw) and runs op from nodesets: the core's
* drivers (inc/top_nodeset.inc), the bias's PD shifter, its beta-multiplier loop on its live side,
* and the buffer near the code's ideal level (vo). The drivers and the bias loop each have more
* than one state, and from a zero start the operating point fails. A failed operating point ends
* the run with exit status 1 and no codes.txt; measure/linearity.py also fails on a log showing
* the transient fallback. codes.txt ("B vout" rows) goes to measure/linearity.py: dnl_max_lsb,
* inl_max_lsb (endpoint fit), offset_mv (code 0 against ideal), superposition_max_lsb.
.include inc/supplies.inc
.include inc/codes.inc
.include inc/load.inc
.include inc/top_nodeset.inc
.include ../ip/olegrayladder.sp

Xdut vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 pd out olegrayladder

* pin sources: the Gray bit pg(i) at the logic supply; PD low (active)
VGS0 gs0 0 {pg0*vddl}
VGS1 gs1 0 {pg1*vddl}
VGS2 gs2 0 {pg2*vddl}
VGS3 gs3 0 {pg3*vddl}
VGS4 gs4 0 {pg4*vddl}
VGS5 gs5 0 {pg5*vddl}
VGS6 gs6 0 {pg6*vddl}
VPDS pds 0 0

* starting guesses for the bias (live loop, PD shifter with PD low) and the buffer; vo is the
* code's ideal output, set per code with the pins
.param vo=0.50234375
.nodeset v(xdut.pb)={vdd-1.07} v(xdut.pdh)=0 v(xdut.xbias.pdhb)={vdd} v(xdut.xbias.na)=1.27
.nodeset v(xdut.xbias.nr)=0.26 v(xdut.xbias.st)=0 v(xdut.xbias.xsh.inb)={vddl}
.nodeset v(xdut.xbias.xsh.x)={vdd} v(xdut.xbias.xsh.y)=0 v(xdut.xbias.xsh.na)=0
.nodeset v(xdut.xbias.xsh.nb)={vdd} v(xdut.xbias.xsh.ia)={vdd} v(xdut.xbias.xsh.ib)=0
.nodeset v(xdut.xbuf.t)=0 v(xdut.xbuf.live)={vdd} v(xdut.xbuf.liveb)=0
.nodeset v(xdut.xbuf.tail)={vo+1.25} v(xdut.xbuf.s1)={vo+0.95} v(xdut.xbuf.s2)={vo+0.95}
.nodeset v(xdut.xbuf.d1)=0.92 v(xdut.xbuf.n1)=0.92 v(xdut.lad)={vo} v(out)={vo}

.control
set num_threads=1
setplot new
set acc = $curplot
* the first vector of a plot is its scale: the codes 0..127
let codes = vector(128)
let vouts = vector(128)
let b = 0
while b < 128
  * Gray bit i = b(i) xor b(i+1), from the binary bits by floor and difference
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
  let vi = 0.5 + 0.6*(2*b + 1)/256
  alterparam pg6 = $&q6
  alterparam pg5 = $&q5
  alterparam pg4 = $&q4
  alterparam pg3 = $&q3
  alterparam pg2 = $&q2
  alterparam pg1 = $&q1
  alterparam pg0 = $&q0
  alterparam vo = $&vi
  reset
  op
  strcmp same $curplot $acc
  if $same = 0
    echo "error: operating point failed at code $&b"
    quit 1
  end
  set opp = $curplot
  setplot $acc
  * a failed op still makes a plot, without v(out): the copy below then fails and leaves the
  * marker, and the run ends at once with no codes.txt (it does not go on to the next code)
  let vouts[b] = -1
  let vouts[b] = {$opp}.v(out)
  if vouts[b] < 0
    echo "error: operating point failed at code $&b"
    quit 1
  end
  destroy $opp
  let b = b + 1
end
setplot $acc
setscale codes vouts
set wr_singlescale
option numdgt=9
wrdata codes.txt vouts
.endc
.end
