* ogl_bias: beta-multiplier current reference on rhigh, with start-up and power-down (hand-written).
* Ports: VDDH (3.0-3.6 V) VDDL (1.2 V logic) VSS PD (1.2 V logic, high = power-down)
*        PB  (gate of the pMOS mirror; the buffer mirrors its tail and output-stage currents from it)
*        PDH (PD shifted to VDDH, for the buffer's power-down switches)
* Reference branch: 5 uA at typical, I = 2 (1 - 1/sqrt(K))^2 / (beta_N1 R^2), K = 4, strong inversion.
* It follows rhigh and the nMOS mobility: the buffer is sized for the spread across corners.
.include ogl_driver.sp

.subckt ogl_bias VDDH VDDL VSS PD PB PDH
* PD shifter: PDH = PD at VDDH level (high in power-down), PDHB its complement
XSH VDDH VDDL VSS PD PDH PDHB ogl_driver wp=6u wn=3u

* --- beta multiplier ---
* pMOS mirror 1:1; w=4u l=2u is the unit every mirror copy in the buffer repeats: Vov ~0.3 V at 5 uA
* leaves the buffer's tail headroom at 3.0 V, L = 2 um keeps the copies' Vds error small
XMP1 NA PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
XMP2 PB PB VDDH VDDH sg13_hv_pmos w=4u l=2u ng=1
* N1: diode, W/L = 1/4 so beta is small and the 5 uA point needs a modest R (strong inversion)
XMN1 NA NA VSS VSS sg13_hv_nmos w=1u l=4u ng=1
* N2: K = 4 copies of N1 (repeated, no m=), sources on the rhigh resistor
XMN2A PB NA NR VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2B PB NA NR VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2C PB NA NR VSS sg13_hv_nmos w=1u l=4u ng=1
XMN2D PB NA NR VSS sg13_hv_nmos w=1u l=4u ng=1
* R: rhigh, the resistor the current follows; l sets 5 uA at typical
XR1 NR VSS VSS rhigh w=1u l=34u

* --- start-up: ST high kicks the loop (PB down, NA up); the running loop pulls ST low ---
* weak pull-up, < 0.5 uA: long channel; gate PDH turns it off in power-down
XMS1 ST PDH VDDH VDDH sg13_hv_pmos w=0.5u l=40u ng=1
* sense: NA at ~0.8 V sinks far more than the pull-up gives, so ST sits near VSS once running
XMS2 ST NA VSS VSS sg13_hv_nmos w=2u l=1u ng=1
* kick: from PB into NA while ST is high; off (Vgs < 0) once NA is up and ST is low
XMS3 PB ST NA VSS sg13_hv_nmos w=1u l=1u ng=1
* power-down holds ST low (start-up off); L = 0.6 um since it sees VDDH on its gate
XMS4 ST PDH VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* --- power-down: PB to VDDH (every mirror off), NA to VSS ---
XMPD PB PDHB VDDH VDDH sg13_hv_pmos w=1u l=0.5u ng=1
XMND NA PDH VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* wire loads: ~50 um of Metal1-2 on each inner net
XCWNA NA VSS cparasitic c=5f
XCWNR NR VSS cparasitic c=5f
XCWST ST VSS cparasitic c=5f
.ends ogl_bias
