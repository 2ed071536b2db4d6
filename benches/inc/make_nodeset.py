"""Types out benches/inc/core_nodeset.inc and top_nodeset.inc: the .nodeset guesses for the seven
switch drivers of ogl_core, from the Gray pin parameters pg0..pg6 (run from the project's root:
python3 benches/inc/make_nodeset.py)."""

HEADER = """* Operating-point guesses for the seven switch drivers of {what}, as .nodeset from the Gray pin
* parameters pg0..pg6 (0 or 1) that the deck sets per code (alterparam, then reset and op).
* Each driver holds a cross-coupled shifter and a NOR latch: from a zero start ngspice's gmin and
* source stepping fail on them (see the design failures), so each op is told which side every latch
* is on. A nodeset is only a start: with its input driven each latch has one state, the circuit's.
* Written by benches/inc/make_nodeset.py from the driver's node names (x y na nb ia ib inb, ctl, ctlb).
.param pg0=0 pg1=0 pg2=0 pg3=0 pg4=0 pg5=0 pg6=0
"""


def lines(core):
    out = []
    for i in range(7):
        drv = f"{core}.xdrv{i}"
        high, low = f"{{vdd*pg{i}}}", f"{{vdd*(1-pg{i})}}"
        out.append(f".nodeset v({drv}.x)={low} v({drv}.y)={high} v({drv}.na)={high} v({drv}.nb)={low}")
        out.append(f"+ v({drv}.ia)={low} v({drv}.ib)={high} v({core}.ctl{i})={high} v({core}.ctlb{i})={low}"
                   f" v({drv}.inb)={{vddl*(1-pg{i})}}")
    return out


for name, what, core in (("core_nodeset.inc", "the core alone (Xcore)", "xcore"),
                         ("top_nodeset.inc", "the core in the top (Xdut.Xcore)", "xdut.xcore")):
    with open(f"benches/inc/{name}", "w") as handle:
        handle.write(HEADER.format(what=what) + "\n".join(lines(core)) + "\n")
