* model bench: the model at 128 codes as one dc sweep (inc/dc_sweep.inc's code sources)
.include inc/supplies.inc
.include inc/load.inc
.include inc/dc_sweep.inc

Xdut vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 pd out olegrayladder
* the Gray pins through a logic net's 200 Ohm; PD low
RGS0 gs0 g0 200
RGS1 gs1 g1 200
RGS2 gs2 g2 200
RGS3 gs3 g3 200
RGS4 gs4 g4 200
RGS5 gs5 g5 200
RGS6 gs6 g6 200
VPD pd 0 0

.control
set num_threads=1
* the codes: code B's point is s = 2B + 1, as in the transistors' sweep
dc vs 0 255 1
set sweep = $curplot
let csw = v(c)
let vsw = v(out)
let isw = -i(vrh)
let points = length(vsw)
if points < 256
  echo "error: the code sweep stopped after $&points of 256 points"
  quit 1
end
setplot new
let codes = vector(128)
let vouts = vector(128)
let b = 0
while b < 128
  let k = 2*b + 1
  let cb = {$sweep}.csw[k]
  if abs(cb - b) > 0.1
    echo "error: point $&k of the sweep holds no code $&b"
    quit 1
  end
  let vouts[b] = {$sweep}.vsw[k]
  let b = b + 1
end
setscale codes vouts
set wr_singlescale
option numdgt=9
wrdata codes.txt vouts
.endc
.end
