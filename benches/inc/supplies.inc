* supplies; references behind a reference buffer's 5 Ohm
VDDH vddh 0 {vdd}
VDDL vddl 0 {vddl}
VRH vrh_src 0 1.1
RRH vrh_src vrefh 5
VRL vrl_src 0 0.5
RRL vrl_src vrefl 5
