* core_dc bench: ogl_core alone, 128 codes as DC operating points at its ladder output LAD
* Gray pins from kit cells sg13g2_buf_2 on VDDL through 200 Ohm (inc/codes.inc), references through
* 5 Ohm each (inc/supplies.inc). LAD is loaded as in the top: ~150 um of wire (15 fF) and the
* buffer's pMOS input gate (~15 fF); a gate draws no DC current, so capacitors are its whole load.
* For B = 0..127 the .control loop sets the pin parameters pg0..pg6 to Gray(B), resets the circuit
* (the run keeps its mismatch draw), and runs op from the drivers' nodesets (inc/core_nodeset.inc):
* the drivers are latches, and from a zero start the operating point fails. A failed operating
* point ends the run with exit status 1 and no codes.txt; measure/linearity.py also fails on a log
* that shows the transient fallback. codes.txt ("B vout" rows) goes to measure/linearity.py.
* Run without mismatch its DNL is the switch-only DNL.
.include inc/supplies.inc
.include inc/codes.inc
.include inc/core_nodeset.inc
.include ../ip/ogl_core.sp

Xcore vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 lad ogl_core
* LAD: ~150 um of Metal2 to the buffer (15 fF) and the buffer's input gate (~15 fF)
XCWLAD lad 0 cparasitic c=15f
XCGLAD lad 0 cparasitic c=15f

* pin sources: the Gray bit pg(i) at the logic supply; PD's kit cell held low
VGS0 gs0 0 {pg0*vddl}
VGS1 gs1 0 {pg1*vddl}
VGS2 gs2 0 {pg2*vddl}
VGS3 gs3 0 {pg3*vddl}
VGS4 gs4 0 {pg4*vddl}
VGS5 gs5 0 {pg5*vddl}
VGS6 gs6 0 {pg6*vddl}
VPDS pds 0 0

.control
set num_threads=1
setplot new
set acc = $curplot
* the first vector of a plot is its scale: the codes 0..127
let codes = vector(128)
let vouts = vector(128)
let irefh = vector(128)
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
  alterparam pg6 = $&q6
  alterparam pg5 = $&q5
  alterparam pg4 = $&q4
  alterparam pg3 = $&q3
  alterparam pg2 = $&q2
  alterparam pg1 = $&q1
  alterparam pg0 = $&q0
  reset
  op
  strcmp same $curplot $acc
  if $same = 0
    echo "error: operating point failed at code $&b"
    quit 1
  end
  set opp = $curplot
  setplot $acc
  let vouts[b] = {$opp}.v(lad)
  let irefh[b] = -{$opp}.i(vrh)
  destroy $opp
  let b = b + 1
end
setplot $acc
setscale codes vouts
set wr_singlescale
option numdgt=9
wrdata codes.txt vouts
* VREFH current range over the codes (design review R4)
let irefh_min = vecmin(irefh)*1e6
let irefh_max = vecmax(irefh)*1e6
echo "irefh_min_ua = $&irefh_min"
echo "irefh_max_ua = $&irefh_max"
.endc
.end
