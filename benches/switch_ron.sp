* switch_ron bench: each bit's switch on-resistance beside its budget (design review R3)
* one device of each bit's width (whole 20 um units), gate at VDDH, on the VREFH side (source at
* 1.1 V, the least overdrive) with 1 mV across
VDDH vg 0 {vdd}
VS s 0 1.1
XM6 d6 vg s 0 sg13_hv_nmos w=960u l=0.6u ng=96
XM5 d5 vg s 0 sg13_hv_nmos w=960u l=0.6u ng=96
XM4 d4 vg s 0 sg13_hv_nmos w=480u l=0.6u ng=48
XM3 d3 vg s 0 sg13_hv_nmos w=240u l=0.6u ng=24
XM2 d2 vg s 0 sg13_hv_nmos w=120u l=0.6u ng=12
XM1 d1 vg s 0 sg13_hv_nmos w=80u l=0.6u ng=8
XM0 d0 vg s 0 sg13_hv_nmos w=40u l=0.6u ng=4
VD6 d6 s 1m
VD5 d5 s 1m
VD4 d4 s 1m
VD3 d3 s 1m
VD2 d2 s 1m
VD1 d1 s 1m
VD0 d0 s 1m
* one ladder unit, 1 V across: R at the same corner
XRU ru 0 0 rppd w=2u l=77u
VRU ru 0 1

.control
set num_threads=1
op
let r_unit = 1/(-i(vru))
let ron_b6 = 1m/(-i(vd6))
let ron_b5 = 1m/(-i(vd5))
let ron_b4 = 1m/(-i(vd4))
let ron_b3 = 1m/(-i(vd3))
let ron_b2 = 1m/(-i(vd2))
let ron_b1 = 1m/(-i(vd1))
let ron_b0 = 1m/(-i(vd0))
* budget/Ron per bit: R/1500 for bits 6 and 5, doubling per bit below
let m6 = r_unit/1500/ron_b6
let m5 = r_unit/1500/ron_b5
let m4 = r_unit/750/ron_b4
let m3 = r_unit/375/ron_b3
let m2 = r_unit/187.5/ron_b2
let m1 = r_unit/93.75/ron_b1
let m0 = r_unit/46.875/ron_b0
let margins = vector(7)
let margins[0] = m0
let margins[1] = m1
let margins[2] = m2
let margins[3] = m3
let margins[4] = m4
let margins[5] = m5
let margins[6] = m6
let ron_margin_min = vecmin(margins)
echo "r_unit = $&r_unit"
echo "ron_b6 = $&ron_b6"
echo "ron_b5 = $&ron_b5"
echo "ron_b4 = $&ron_b4"
echo "ron_b3 = $&ron_b3"
echo "ron_b2 = $&ron_b2"
echo "ron_b1 = $&ron_b1"
echo "ron_b0 = $&ron_b0"
echo "ron_margin_min = $&ron_margin_min"
.endc
.end
