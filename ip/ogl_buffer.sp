* ogl_buffer: two-stage Miller amplifier, pMOS input pair, for unity gain into 5 pF (hand-written).
* Ports: VDDH VSS PB (bias pMOS mirror gate) PDH (power-down at VDDH level) INP INN VREFL OUT
* The unity-gain loop (OUT to INN) is closed outside, in the top, so a probe can break it.
* Currents are mirrored from the bias's pMOS unit (w=4u l=2u, ~5.4 uA at typical):
* tail 2 units (~11 uA), output stage 7 units (~38 uA).
* GBW = gm1eff/(2 pi Cc), gm1eff = 1/(1/gm1 + RS): the rhigh degeneration sets both GBW and the slew
* ratio SR/(2 pi GBW) = Itail/gm1eff ~ 0.7 V, so a 0.6 V jump settles linearly; Itail*RS tracks
* across corners since the bias follows rhigh.
* Power-down: the bias pulls PB to VDDH, which turns the tail and the output stage's pMOS off (no
* series switch: it would leave a node floating between two off devices and stall the operating
* point); the clamp holds OUT at VREFL, and the wake logic below brings it back without a jump.

.subckt ogl_buffer VDDH VSS PB PDH INP INN VREFL OUT
* --- first stage ---
* tail: 2 copies of the bias unit
XMT1 TAIL PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
XMT2 TAIL PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
* input pair: W/L = 10 for gm1 ~ 70 uS at 5 uA (moderate inversion), large area for matching
XM1 D1 INN S1 TAIL sg13_hv_pmos w=20u l=2u ng=1
XM2 N1 INP S2 TAIL sg13_hv_pmos w=20u l=2u ng=1
* degeneration in rhigh: ~56 kOhm each, gm1eff ~ 14 uS -> GBW ~1.5 MHz with Cc = 1.0 pF
XRS1 S1 TAIL VSS rhigh w=2u l=80u
XRS2 S2 TAIL VSS rhigh w=2u l=80u
* nMOS mirror load; INN's side is the diode so INN up -> N1 up -> OUT down (negative feedback).
* L = 4 um: the first stage's output resistance sets the DC gain at fast_hot (72 dB there with
* L = 2 um in M3, M4 and M6 it was 66 dB). W = 12 um: the output stage repeats this unit, and at
* fast_hot (3x current) with OUT at code 0 (0.5 V) 4 um units left M6 in triode (55 dB there)
XM3 D1 D1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM4 N1 D1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1

* --- second stage: 7 copies of the load unit sink 7 pMOS units: equal Vgs, no systematic offset ---
XM6A OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6B OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6C OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6D OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6E OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6F OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6G OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
* pMOS current source, 7 bias units; SR up = 7 units / 5 pF ~ 7 V/us at typical
XM7A OUT PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
XM7B OUT PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
XM7C OUT PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
XM7D OUT PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
XM7E OUT PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
XM7F OUT PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
XM7G OUT PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1

* --- compensation: Cc 1.0 pF (cap_cmim 1.5 fF/um2), nulling Rz ~10 kOhm in rhigh (tracks 1/gm2) ---
XCC N1 NZ cap_cmim w=25.8u l=25.8u
XRZ NZ OUT VSS rhigh w=1u l=7u

* --- power-down and wake: OUT clamped to VREFL, N1 tied to the load diode D1 ---
* In power-down N1 sits near 0 V. Released together with the clamp, M7 would charge OUT while M6 and
* Cc catch up (a code-0 wake, 502 mV against the 500 mV clamp, jumped 270 mV at tt). Until LIVE,
* N1 is tied to D1: M6 (7 load units) then sinks 7 x the load-unit current, which is M7's own
* current, so as the bias comes up the output stage stays balanced, and Cc and M6's gates are
* charged to their working point by the time the clamp and the tie let go together.
* clamp, on in power-down (PDH) and until LIVE; Ron ~ 0.5 kOhm at 3.0 V
XMCL OUT PDH VREFL VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMCM OUT LIVEB VREFL VSS sg13_hv_nmos w=12u l=0.6u ng=1
* N1-D1 tie: ~2 kOhm, so N1 follows D1 with Cc in a few ns (0.5 um wide, it lagged by 0.16 V)
XMTIE N1 LIVEB D1 VSS sg13_hv_nmos w=2u l=0.6u ng=1
* live timer: T follows PDH through an RC (rhigh ~0.9 MOhm, cap_cmim 1.0 pF); LIVE rises when T
* falls below inv1's threshold (~1.2 V): 0.95 us after PD's release at tt, 1.42 us at slow_cold,
* 0.55 us at fast_hot (startup bench case 3, schematic), against the bias's 0.53/0.68/0.43 us to
* settle. A fixed RC,
* not a bias-current timer: the bias takes 0.47-0.73 us to settle at every corner while its final
* current spans 0.5x-3x, so a timer charged by a mirror unit fired before the output stage was
* balanced at fast_hot (wake0 65 mV). rhigh's TC (-2300 ppm/K) shortens tau when hot, where the
* bias settles fastest. No static current: R ends at PDH, the cap holds no DC path.
XRLV T PDH VSS rhigh w=0.5u l=300u
XCLV T VSS cap_cmim w=25.8u l=25.8u
* entering power-down, T is pulled up at once by this follower (to PDH - Vt), so a short PD pulse
* still re-arms the clamp and the tie; off while running (gate PDH low)
XMTR VDDH PDH T VSS sg13_hv_nmos w=1u l=0.6u ng=1
* inv1: T -> LIVE; long channels keep the crowbar current of T's slow edge to a few uA
XI1P LIVE T VDDH VDDH sg13_hv_pmos w=0.5u l=2u ng=1
XI1N LIVE T VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
* LIVEB = not LIVE (HV inverter, gates see VDDH: L >= 0.5/0.6 um)
XILP LIVEB LIVE VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1
XILN LIVEB LIVE VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* power-down pull-downs: with PB at VDDH, TAIL and D1 (N1 tied to it) would float between off
* devices; at -20 C their leakage is too small for the operating point to converge (it fell back to
* a transient). Held at VSS they also start every wake from the same state.
XMPT TAIL PDH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMPD1 D1 PDH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* wire loads: ~50 um on each inner net
XCWN1 N1 VSS cparasitic c=5f
XCWD1 D1 VSS cparasitic c=5f
XCWT TAIL VSS cparasitic c=5f
.ends ogl_buffer
