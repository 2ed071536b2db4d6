* core_dc bench: ogl_core alone, 128 codes as DC operating points at its ladder output LAD
* Gray pins from kit cells sg13g2_buf_2 on VDDL through 200 Ohm (inc/codes.inc), references through
* 5 Ohm each (inc/supplies.inc). LAD is loaded as in the top: ~150 um of wire (15 fF) and the
* buffer's pMOS input gate (~15 fF); a gate draws no DC current, so capacitors are its whole load.
* For B = 0..127 the .control loop sets the pins to Gray(B) at the logic supply, runs op, and keeps
* v(lad); a failed operating point ends the run with exit status 1 and no codes.txt. codes.txt ("B
* vout" rows) goes to measure/linearity.py. Run without mismatch its DNL is the switch-only DNL.
.include inc/supplies.inc
.include inc/codes.inc
.include ../ip/ogl_core.sp

Xcore vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 lad ogl_core
XCWLAD lad 0 cparasitic c=15f
XCGLAD lad 0 cparasitic c=15f

* pin sources (set by the loop below), PD's kit cell held low
VGS0 gs0 0 0
VGS1 gs1 0 0
VGS2 gs2 0 0
VGS3 gs3 0 0
VGS4 gs4 0 0
VGS5 gs5 0 0
VGS6 gs6 0 0
VPDS pds 0 0

.control
set num_threads=1
setplot new
set acc = $curplot
let codes = vector(128)
let vouts = vector(128)
let irefh = vector(128)
let vl = 0
* the logic supply's value from a first operating point
op
strcmp same $curplot $acc
if $same = 0
  echo "error: the first operating point failed"
  quit 1
end
set opp = $curplot
setplot $acc
let vl = {$opp}.v(vddl)
destroy $opp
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
  alter VGS6 = vl*b6
  alter VGS5 = vl*abs(b6 - b5)
  alter VGS4 = vl*abs(b5 - b4)
  alter VGS3 = vl*abs(b4 - b3)
  alter VGS2 = vl*abs(b3 - b2)
  alter VGS1 = vl*abs(b2 - b1)
  alter VGS0 = vl*abs(b1 - b0)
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
