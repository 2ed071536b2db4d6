* supplies from 0 over 1 us (a unique DC point for the latches); references behind 5 Ohm
VDDH vddh 0 PWL(0 0 1u {vdd})
VDDL vddl 0 PWL(0 0 1u {vddl})
VRH vrh_src 0 1.1
RRH vrh_src vrefh 5
VRL vrl_src 0 0.5
RRL vrl_src vrefl 5
