* ogl_buffer: two-stage Miller amplifier, pMOS input pair, unity gain into 5 pF (hand-written)
* Every current is mirrored from the bias's pMOS unit (6/1 um, ~5.4 uA at typical).

.subckt ogl_buffer VDDH VSS PB PDH INP INN VREFL OUT
* --- first stage
* tail: 2 units; W/L = 6 keeps 0.13 V over its Vdsat at 3x current (fast_hot, 3.0 V, code 127)
XMT1 TAIL PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
XMT2 TAIL PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
* input pair: W/L = 5, A = 80 um2 (sigma dVt 0.5 mV each); not wider, so that Vsg keeps M1 out of
* triode at code 0 (its drain sits at the mirror's ~1.1 V): 0.16 V to spare at fast_hot
XM1 D1 INN S1 TAIL sg13_hv_pmos w=20u l=4u ng=1
XM2 N1 INP S2 TAIL sg13_hv_pmos w=20u l=4u ng=1
* degeneration in rhigh: ~23 kOhm each at typical (I*RS ~0.12 V), gm1eff = 1/(1/gm1 + RS) sets GBW
* with Cc; 6 um wide (600 um2) for the pair's matching; shorter than 190 um for the tail's headroom
XRS1 S1 TAIL VSS rhigh w=6u l=100u
XRS2 S2 TAIL VSS rhigh w=6u l=100u
* nMOS mirror load, INN's side the diode (INN up -> N1 up -> OUT down): its own long device,
* gm/I ~ 6 and 100 um2, so its Vt mismatch refers little to the input; larger areas load D1 and
* cost phase margin (the mirror's pole-zero pair)
XM3 DX D1 VSS VSS sg13_hv_nmos w=10u l=10u ng=1
XM4 N1 D1 VSS VSS sg13_hv_nmos w=10u l=10u ng=1
* RD: drops M3's drain from D1 to N1's level (the output unit's Vgs), so M3 and M4 see the same
* Vds; rhigh, so I*RD tracks the bias as the Vgs difference does
XRD D1 DX VSS rhigh w=1u l=22u

* --- second stage: 7 output units sink 7 pMOS units
* L = 4 um for DC gain at fast_hot; W = 12 um keeps M6 out of triode at code 0 with 3x current
XM6A OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6B OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6C OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6D OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6E OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6F OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6G OUT N1 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
* pMOS current source, 7 bias units
XM7A OUT PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
XM7B OUT PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
XM7C OUT PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
XM7D OUT PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
XM7E OUT PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
XM7F OUT PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
XM7G OUT PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1

* --- compensation
* Cc 1.4 pF (cap_cmim 1.5 fF/um2): phase margin >= 70 deg at every corner, supply and code end
XCC N1 NZ cap_cmim w=30.5u l=30.5u
* nulling Rz ~14 kOhm in rhigh (tracks 1/gm2); its left-half-plane zero offsets the mirror's pole
XRZ NZ OUT VSS rhigh w=1u l=10u

* --- power-down and wake: OUT clamped to VREFL, N1 tied to a replica of the output unit until LIVE
* clamp, on in power-down (PDH) and until LIVE; Ron ~ 0.5 kOhm at 3.0 V
XMCL OUT PDH VREFL VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMCM OUT LIVEB VREFL VSS sg13_hv_nmos w=12u l=0.6u ng=1
* N1-R6 tie: ~2 kOhm, so N1 follows R6 with Cc in a few ns
XMTIE N1 LIVEB R6 VSS sg13_hv_nmos w=2u l=0.6u ng=1
* replica: bias units into output units, the stage's current densities, always on: it charges N1
* (M6's gates and Cc) to the working point before LIVE; 4 units, twice the tail, so the first
* stage's whole tail current pulled from N1 (a wake far from VREFL) leaves the tie near that point
XM7R1 R6 PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
XM7R2 R6 PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
XM7R3 R6 PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
XM7R4 R6 PB VDDH VDDH sg13_hv_pmos w=6u l=1u ng=1
XM6R1 R6 R6 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6R2 R6 R6 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6R3 R6 R6 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
XM6R4 R6 R6 VSS VSS sg13_hv_nmos w=12u l=4u ng=1
* live timer: T follows PDH through a fixed RC (rhigh ~0.9 MOhm, 1 pF), no static current; LIVE
* rises when T falls below inv1's threshold, after the bias has settled at every corner
XRLV T PDH VSS rhigh w=0.5u l=300u
XCLV T VSS cap_cmim w=25.8u l=25.8u
* re-arm: pulls T up at once on power-down, so a short PD pulse still re-arms the clamp and tie
XMTR VDDH PDH T VSS sg13_hv_nmos w=1u l=0.6u ng=1
* inv1: long channels keep the crowbar current of T's slow edge to a few uA
XI1P LIVE T VDDH VDDH sg13_hv_pmos w=0.5u l=2u ng=1
XI1N LIVE T VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1
* LIVEB = not LIVE (gates see VDDH: L >= 0.5/0.6 um)
XILP LIVEB LIVE VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1
XILN LIVEB LIVE VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* power-down pull-downs: TAIL, D1 and R6 would float between off devices with PB at VDDH
XMPT TAIL PDH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMPD1 D1 PDH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1
XMPR6 R6 PDH VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1

* wire loads: ~50 um on each inner net
XCWN1 N1 VSS cparasitic c=5f
XCWD1 D1 VSS cparasitic c=5f
XCWT TAIL VSS cparasitic c=5f
.ends ogl_buffer
