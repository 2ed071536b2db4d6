* olegrayladder power bench: the whole circuit stepping at 2 MHz, active power from VDDH, VDDL and VREFH
* The stepper is its synthesised netlist of kit cells at transistor level (make stepper-cells), on
* VDDL with the DAC's drivers. Its inputs come from the AVS controller, modelled by kit buffers on a
* supply of their own (vddc, not counted) through 200 Ohm with real edges. After reset and the wake
* hold the code walks up toward target 127, one Gray step per 500 ns clock; the window 8..16 us holds
* 16 steps (codes about 2..18).
* Supplies ramp up from 0 over the first microsecond (the DC point of a circuit full of latches and
* flops at full supply has no unique solution; from 0 V it has, and the ramp sets every latch as
* power-up would). References as in every bench: 1.1 V and 0.5 V through 5 Ohm each.
VDDH vddh 0 PWL(0 0 1u {vdd})
VDDL vddl 0 PWL(0 0 1u {vddl})
VRH vrh_src 0 1.1
RRH vrh_src vrefh 5
VRL vrl_src 0 0.5
RRL vrl_src vrefl 5
.include inc/load.inc
.include ../ip/olegrayladder.sp
.include $ROOT/build/rtl/ogl_stepper_cells.sp

Xdut vddh vddl 0 vrefh vrefl g6 g5 g4 g3 g2 g1 g0 pd out olegrayladder
Xstep clk rstn t6 t5 t4 t3 t2 t1 t0 dir pdreq g6 g5 g4 g3 g2 g1 g0 pd ready vddl 0 ogl_stepper_cells
* ready goes to the AVS controller: a short wire and one gate input
XCWRDY ready 0 cparasitic c=5f

* the controller's outputs: its own 1.2 V supply, kit buffers through 200 Ohm
VDDC vddc 0 PWL(0 0 1u {vddl})
VCLK clks 0 PULSE(0 {vddl} 250n 0.3n 0.3n 249.7n 500n)
VRST rsts 0 PWL(0 0 2.1u 0 2.1003u {vddl})
VTGT tgts 0 {vddl}
VLOW lows 0 0
RCLK clks clka 200
RRST rsts rsta 200
RTGT tgts tgta 200
RLOW lows lowa 200
XBCLK clk clka vddc 0 sg13g2_buf_2
XBRST rstn rsta vddc 0 sg13g2_buf_2
* target 127: all seven bits from one buffer, direct and pd_req low from another
XBT6 t6 tgta vddc 0 sg13g2_buf_2
XBT5 t5 tgta vddc 0 sg13g2_buf_2
XBT4 t4 tgta vddc 0 sg13g2_buf_2
XBT3 t3 tgta vddc 0 sg13g2_buf_2
XBT2 t2 tgta vddc 0 sg13g2_buf_2
XBT1 t1 tgta vddc 0 sg13g2_buf_2
XBT0 t0 tgta vddc 0 sg13g2_buf_2
XBDIR dir lowa vddc 0 sg13g2_buf_2
XBPDR pdreq lowa vddc 0 sg13g2_buf_2

.control
set num_threads=1
save i(vddh) i(vddl) i(vrh) v(vddh) v(vddl) v(g0) v(g1) v(g2) v(pd) v(out)
tran 2n 16u 0 5n
* sources deliver power with negative current (ngspice's sign)
meas tran idh avg i(vddh) from=8u to=16u
meas tran idl avg i(vddl) from=8u to=16u
meas tran irh avg i(vrh) from=8u to=16u
meas tran pd_max max v(pd) from=8u to=16u
* the code must walk in the window: count G0's edges (a stuck stepper is a failed run, in power.py)
let half = v(vddl)[length(v(vddl))-1] / 2
meas tran g0_edges_first when v(g0)=$&half cross=1 from=8u to=16u
meas tran g0_edges_last when v(g0)=$&half cross=4 from=8u to=16u
let vddh_uw = -idh * v(vddh)[length(v(vddh))-1] * 1e6
let vddl_uw = -idl * v(vddl)[length(v(vddl))-1] * 1e6
let vrefh_uw = -irh * 1.1 * 1e6
let active_uw = vddh_uw + vddl_uw + vrefh_uw
let g0_span_us = (g0_edges_last - g0_edges_first) * 1e6
let pd_max_v = pd_max
echo "vddh_uw $&vddh_uw" > power.txt
echo "vddl_uw $&vddl_uw" >> power.txt
echo "vrefh_uw $&vrefh_uw" >> power.txt
echo "active_uw $&active_uw" >> power.txt
echo "g0_span_us $&g0_span_us" >> power.txt
echo "pd_max_v $&pd_max_v" >> power.txt
.endc
.end
