* Supplies and references of every transient bench with the whole circuit: the datasheet's condition.
* VDDH and VDDL ramp up from 0 over the first microsecond, as at power-up: the DC point of a circuit
* full of latches (drivers, stepper flops, the bias loop) has no unique solution at full supply and
* ngspice then falls back to a transient operating point that leaves them metastable; from 0 V the
* point is unique and the ramp sets every latch as power-up would. Benches act after 2 us.
* VREFH and VREFL come from a reference buffer whose output impedance is 5 Ohm each.
VDDH vddh 0 PWL(0 0 1u {vdd})
VDDL vddl 0 PWL(0 0 1u {vddl})
VRH vrh_src 0 1.1
RRH vrh_src vrefh 5
VRL vrl_src 0 0.5
RRL vrl_src vrefl 5
