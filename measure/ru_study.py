"""The unit-resistance study's DC half (benches/ru_study.sp): switch-only DNL, INL and
superposition of the 128 codes for each unit, from codes_5k.txt, codes_10k.txt and codes_20k.txt
("B vout" rows, as linearity.py reads them). The deck prints the transient half itself
(exc_mv_*k, the 63 <-> 64 excursion at LAD).
Figures per unit U in 5k, 10k, 20k: dnl_max_lsb_U, inl_max_lsb_U, superposition_max_lsb_U.
Every unit's file must be there and whole; otherwise the run fails and prints nothing.
"""
import os

import numpy as np

from linearity import check_ops, linearity, read_codes, superposition
from oglmeas import LSB, main

UNITS = ("5k", "10k", "20k")


def measure(folder):
    check_ops(folder)
    out = []
    for unit in UNITS:
        volts = read_codes(os.path.join(folder, f"codes_{unit}.txt"))
        dnl, inl, _ = linearity(volts)
        out += [
            (f"dnl_max_lsb_{unit}", float(np.max(np.abs(dnl)))),
            (f"inl_max_lsb_{unit}", float(np.max(np.abs(inl)))),
            (f"superposition_max_lsb_{unit}", float(np.max(superposition(volts)) / LSB)),
        ]
    return out


if __name__ == "__main__":
    main(measure)
