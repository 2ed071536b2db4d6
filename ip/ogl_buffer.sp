* ogl_buffer: two-stage Miller amplifier, pMOS input pair, for unity gain into 5 pF (hand-written).
* Ports: VDDH VSS PB (bias pMOS mirror gate) PDH (power-down at VDDH level) INP INN VREFL OUT
* The unity-gain loop (OUT to INN) is closed outside, in the top, so a probe can break it.
* Currents are mirrored from the bias's pMOS unit (w=4u l=2u, ~5.4 uA at typical):
* tail 2 units (~11 uA), output stage 7 units (~38 uA).
* GBW = gm1eff/(2 pi Cc), gm1eff = 1/(1/gm1 + RS): the pair's own 1/gm1 and the rhigh degeneration set
* both GBW and the slew ratio SR/(2 pi GBW) = Itail/gm1eff ~ 0.8 V, so a 0.6 V jump settles mostly
* linearly; Itail*RS tracks across corners since the bias follows rhigh.
* Random offset: any current mismatch d between the two load branches refers to the input as
* (I/gm1eff) d, ~0.4 V x d, and the load's Vt mismatch as gm3/gm1eff x dVt. So the mirror is its own
* long, low-gm/I device (not a copy of the output unit), and RS is wide: sigma 1.8 mV at tt (20 samples, stability bench, schematic).
* Power-down: the bias pulls PB to VDDH, which turns the tail and the output stage's pMOS off (no
* series switch: it would leave a node floating between two off devices and stall the operating
* point); the clamp holds OUT at VREFL, and the wake logic below brings it back without a jump.

.subckt ogl_buffer VDDH VSS PB PDH INP INN VREFL OUT
* --- first stage ---
* tail: 2 copies of the bias unit
XMT1 TAIL PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
XMT2 TAIL PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
* input pair: W/L = 5, A = 80 um2 (sigma dVt 0.5 mV each). Narrower than W/L 10 so Vsg is ~0.15 V
* higher: at code 0 (0.502 V) and fast_hot, M1's drain sits at the mirror's Vgs (~1.2 V) and the
* 40/2 pair's M1 went to triode there (offset -15 mV, 70 dB).
XM1 D1 INN S1 TAIL sg13_hv_pmos w=20u l=4u ng=1
XM2 N1 INP S2 TAIL sg13_hv_pmos w=20u l=4u ng=1
* degeneration in rhigh: 32 squares, ~43 kOhm each, gm1eff ~ 14 uS -> GBW ~1.6 MHz with Cc = 1.0 pF.
* 6 um wide (1140 um2): I*RS ~ 0.23 V, so the two RS must match to 0.2 % (the 2/80 um pair gave
* ~1.7 mV sigma of offset on their own)
XRS1 S1 TAIL VSS rhigh w=6u l=190u
XRS2 S2 TAIL VSS rhigh w=6u l=190u
* nMOS mirror load; INN's side is the diode so INN up -> N1 up -> OUT down (negative feedback).
* W/L = 1 at L = 10 um: gm3 ~ 30 uS at 5 uA (gm/I ~ 6, against 9 for the 12/4 output unit), area
* 100 um2 (sigma dVt 0.7 mV each). The copy of the output unit (12/4) here referred ~5 mV sigma to the
* input (gm3/gm1eff ~ 3.6). Larger areas load D1 and cost phase margin (the mirror's pole-zero pair):
* 12/12 um lost 3 deg at fast_hot for 0.3 mV less sigma.
XM3 DX D1 VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XM4 N1 D1 VSS VSS sg13_hv_nmos w=10u l=10u ng=1
* RD drops M3's drain from D1 to the level of N1 (the output unit's Vgs), so M3 and M4 see the same
* Vds: the mirror's Vgs is ~0.15-0.3 V above the output unit's, and without RD M4 ran 1 % short of M3
* at fast_hot (-4 mV systematic offset). rhigh, 22 squares (~30 kOhm), so I*RD tracks the bias like
* the Vgs difference does: systematic offset within 0.45 mV at every corner and code end.
XRD D1 DX VSS rhigh w=1u l=22u
* --- second stage: 7 output units (12/4 um) sink 7 pMOS units. L = 4 um: DC gain at fast_hot;
* W = 12 um: at fast_hot (3x current) with OUT at code 0 (0.5 V) 4 um units left M6 in triode ---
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

* --- compensation: Cc 1.0 pF (cap_cmim 1.5 fF/um2), nulling Rz ~14 kOhm in rhigh (tracks 1/gm2);
* Rz raised from 10 kOhm so its left-half-plane zero recovers the phase of the mirror's pole (+2 deg) ---
XCC N1 NZ cap_cmim w=25.8u l=25.8u
XRZ NZ OUT VSS rhigh w=1u l=10u

* --- power-down and wake: OUT clamped to VREFL, N1 tied to a replica of the output unit ---
* In power-down N1 sits near 0 V. Released together with the clamp, M7 would charge OUT while M6 and
* Cc catch up (a code-0 wake, 502 mV against the 500 mV clamp, jumped 270 mV at tt). Until LIVE,
* N1 is tied to R6, the gate of a quarter replica output unit (M6R) fed by a quarter pMOS unit: M6
* (7 units) then sinks 7 x the unit current, which is M7's own current, so as the bias comes up the
* output stage stays balanced, and Cc and M6's gates are charged to their working point by the time
* the clamp and the tie let go together. (The tie went to D1 while the mirror was a copy of the
* output unit; D1 now sits at the long mirror's higher Vgs.)
* clamp, on in power-down (PDH) and until LIVE; Ron ~ 0.5 kOhm at 3.0 V
XMCL OUT PDH VREFL VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMCM OUT LIVEB VREFL VSS sg13_hv_nmos w=12u l=0.6u ng=1
* N1-R6 tie: ~2 kOhm, so N1 follows R6 with Cc in a few ns (0.5 um wide, it lagged by 0.16 V)
XMTIE N1 LIVEB R6 VSS sg13_hv_nmos w=2u l=0.6u ng=1
* replica: one bias unit (as M7) into one output unit (as M6), same current densities so R6 is the
* output unit's Vgs. A full unit: its ~5 uA must charge N1 (M6's seven gates and Cc, ~2.7 pF) to
* ~0.9 V before LIVE; a quarter unit took ~2 us and the code-0 wake jumped 120-210 mV. Always on
* (~5 uA at tt): a unit cut off by a switch at LIVE kicked PB and moved the bias's current past 2 %
* at LIVE (start-up 0.98 us at tt, 1.45 at slow_cold)
XM7R R6 PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
XM6R R6 R6 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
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

* power-down pull-downs: with PB at VDDH, TAIL, D1 and R6 (N1 tied to it) would float between off
* devices; at -20 C their leakage is too small for the operating point to converge (it fell back to
* a transient). Held at VSS they also start every wake from the same state.
XMPT TAIL PDH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMPD1 D1 PDH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMPR6 R6 PDH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* wire loads: ~50 um on each inner net
XCWN1 N1 VSS cparasitic c=5f
XCWD1 D1 VSS cparasitic c=5f
XCWT TAIL VSS cparasitic c=5f
.ends ogl_buffer
