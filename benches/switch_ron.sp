* switch_ron bench: each bit's DPDT switch on-resistance beside its budget (design review R3).
* One sg13_hv nMOS of each bit's width (ogl_core at ws = 1440u: bits 6 and 5 1440 um, then 480,
* 240, 120, 60, 30 um; L = 0.6 um, the same fingers), body at VSS, gate at VDDH, on the VREFH
* side (source and drain at 1.1 V, the least overdrive) with 1 mV across; one rppd unit of the
* ladder (w = 2 um, l = 77 um) at the same corner gives R.
* Budget: bits 6 and 5 R/1500, doubling per bit below (bit 4 R/750 ... bit 0 R/47).
* Prints ron_b6 ... ron_b0 (Ohm), r_unit (Ohm) and ron_margin_min = the smallest budget/Ron over
* the bits (>= 1: every bit within its budget). Plain operating point: no latch in the deck.
VDDH vg 0 {vdd}
VS s 0 1.1
XM6 d6 vg s 0 sg13_hv_nmos w=1440u l=0.6u ng=120
XM5 d5 vg s 0 sg13_hv_nmos w=1440u l=0.6u ng=120
XM4 d4 vg s 0 sg13_hv_nmos w=480u l=0.6u ng=40
XM3 d3 vg s 0 sg13_hv_nmos w=240u l=0.6u ng=20
XM2 d2 vg s 0 sg13_hv_nmos w=120u l=0.6u ng=10
XM1 d1 vg s 0 sg13_hv_nmos w=60u l=0.6u ng=5
XM0 d0 vg s 0 sg13_hv_nmos w=30u l=0.6u ng=3
VD6 d6 s 1m
VD5 d5 s 1m
VD4 d4 s 1m
VD3 d3 s 1m
VD2 d2 s 1m
VD1 d1 s 1m
VD0 d0 s 1m
* one ladder unit, 1 V across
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
