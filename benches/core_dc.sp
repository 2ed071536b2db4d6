* core_dc bench: ogl_core alone, 128 codes as DC operating points at LAD, one dc sweep (inc/dc_sweep.inc)
.include inc/supplies.inc
.include inc/codes.inc
.include inc/dc_sweep.inc
.include inc/core_guides.inc
.include ../ip/ogl_core.sp

Xcore vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 lad ogl_core
* LAD loaded as in the top: ~150 um of Metal2 to the buffer (15 fF) and its input gate (~15 fF)
XCWLAD lad 0 cparasitic c=15f
XCGLAD lad 0 cparasitic c=15f
* PD's kit cell held low
VPDS pds 0 0

.control
set num_threads=1
* the codes: code B's free point is s = 2B + 1
dc vs 0 255 1
set sweep = $curplot
let csw = v(c)
let vsw = v(lad)
let isw = -i(vrh)
let points = length(vsw)
if points < 256
  echo "error: the code sweep stopped after $&points of 256 points"
  quit 1
end
setplot new
* the first vector of a plot is its scale: the codes 0..127
let codes = vector(128)
let vouts = vector(128)
let irefh = vector(128)
let b = 0
while b < 128
  let k = 2*b + 1
  let cb = {$sweep}.csw[k]
  if abs(cb - b) > 0.1
    echo "error: point $&k of the sweep holds no code $&b"
    quit 1
  end
  let vouts[b] = {$sweep}.vsw[k]
  let irefh[b] = {$sweep}.isw[k]
  let b = b + 1
end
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
