"""The model against the transistors, from the model bench's run folder (model/bench.sh):
  top/codes.txt      OUT of the whole circuit at the 128 codes (benches/linearity.sp, no mismatch)
  mdc/codes.txt      OUT of the model at the 128 codes (model/model_dc.sp)
  settle/, msettle/  benches/settling.sp with the whole circuit and with the model: settling.txt
Figures:
  agreement_max_lsb   max over the 128 codes of |OUT(model) - OUT(transistors)|, in LSB of 4.6875 mV
  agreement_code      the code where it is largest
  step_63_64_ns, model_step_63_64_ns     the one-code step 63 -> 64 to within 0.5 LSB, from the pin edge
  jump_0_127_ns, model_jump_0_127_ns     the direct jump 0 -> 127 to within 0.5 LSB, from the pin edge
Each run's log must show no simulator error and no transient operating point.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from linearity import check_ops, read_codes  # noqa: E402
from oglmeas import LSB, Fail, check_log, main, read_table  # noqa: E402
import settle  # noqa: E402

ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|Unable to open input file|Unknown model type|^Undefined parameter", re.M)


def check_run(folder):
    """A run's log exists, names no error and shows no transient operating point."""
    text = check_log(folder)
    found = ERROR.search(text)
    if found:
        raise Fail(f"{os.path.join(folder, 'run.log')}: {found.group(0).strip()}")
    return text


def agreement(model, transistors):
    """(max |model - transistors| in LSB, the code where it is largest)."""
    diff = np.abs(np.asarray(model, dtype=float) - np.asarray(transistors, dtype=float)) / LSB
    code = int(np.argmax(diff))
    return float(diff[code]), code


def settling(folder):
    """(63 -> 64, 0 -> 127) settling times in s from a settling bench's run folder."""
    check_run(folder)
    need = ["time", "out"] + [f"g{bit}" for bit in range(7)] + ["vddl"]
    times = settle.analyse(read_table(os.path.join(folder, "settling.txt"), need))["times"]
    for step in ((63, 64), (0, 127)):
        if step not in times:
            raise Fail(f"{folder}: the step {step[0]} -> {step[1]} was not timed")
    return times[(63, 64)], times[(0, 127)]


def measure(folder):
    for name in ("top", "mdc"):
        check_run(os.path.join(folder, name))
    check_ops(os.path.join(folder, "top"))
    worst, code = agreement(read_codes(os.path.join(folder, "mdc", "codes.txt")),
                            read_codes(os.path.join(folder, "top", "codes.txt")))
    step, jump = settling(os.path.join(folder, "settle"))
    mstep, mjump = settling(os.path.join(folder, "msettle"))
    return [("agreement_max_lsb", worst), ("agreement_code", float(code)),
            ("step_63_64_ns", step * 1e9), ("model_step_63_64_ns", mstep * 1e9),
            ("jump_0_127_ns", jump * 1e9), ("model_jump_0_127_ns", mjump * 1e9)]


if __name__ == "__main__":
    main(measure)
