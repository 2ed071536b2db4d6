* Supplies and references of every bench: the datasheet's condition.
* VREFH and VREFL come from a reference buffer whose output impedance is 5 Ohm each.
VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
VRH vrh_src 0 1.1
RRH vrh_src vrefh 5
VRL vrl_src 0 0.5
RRL vrl_src vrefl 5
