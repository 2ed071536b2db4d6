* power bench: the whole circuit stepping at 2 MHz, with the synthesised stepper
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
* target 38, then 46 (bit 3) from 12.5 us; from 16.5 us 63, from 17.0 us 64 and 63 by turns each
* clock (the carry dithered): bits 5..0 share one source from then, bit 6 its complement
VTGT tgts 0 PWL(0 {vddl} 17u {vddl} 17.0003u 0 17.5u 0 17.5003u {vddl} 18u {vddl} 18.0003u 0
+ 18.5u 0 18.5003u {vddl} 19u {vddl} 19.0003u 0)
VTG3 tg3s 0 PWL(0 0 12.5u 0 12.5003u {vddl} 17u {vddl} 17.0003u 0 17.5u 0 17.5003u {vddl}
+ 18u {vddl} 18.0003u 0 18.5u 0 18.5003u {vddl} 19u {vddl} 19.0003u 0)
VTG0 tg0s 0 PWL(0 0 16.5u 0 16.5003u {vddl} 17u {vddl} 17.0003u 0 17.5u 0 17.5003u {vddl}
+ 18u {vddl} 18.0003u 0 18.5u 0 18.5003u {vddl} 19u {vddl} 19.0003u 0)
VTG6 tg6s 0 PWL(0 0 17u 0 17.0003u {vddl} 17.5u {vddl} 17.5003u 0 18u 0 18.0003u {vddl}
+ 18.5u {vddl} 18.5003u 0 19u 0 19.0003u {vddl})
* direct for one clock at 12.0..12.5 us (load 38) and 16.5..17.0 us (load 63)
VDIRS dirs 0 PWL(0 0 12u 0 12.0003u {vddl} 12.5u {vddl} 12.5003u 0 16.5u 0 16.5003u {vddl}
+ 17u {vddl} 17.0003u 0)
VLOW lows 0 0
RCLK clks clka 200
RRST rsts rsta 200
RTGT tgts tgta 200
RTG3 tg3s tg3a 200
RTG0 tg0s tg0a 200
RTG6 tg6s tg6a 200
RDIR dirs dira 200
RLOW lows lowa 200
XBCLK clk clka vddc 0 sg13g2_buf_2
XBRST rstn rsta vddc 0 sg13g2_buf_2
XBT6 t6 tg6a vddc 0 sg13g2_buf_2
XBT5 t5 tgta vddc 0 sg13g2_buf_2
XBT4 t4 tg0a vddc 0 sg13g2_buf_2
XBT3 t3 tg3a vddc 0 sg13g2_buf_2
XBT2 t2 tgta vddc 0 sg13g2_buf_2
XBT1 t1 tgta vddc 0 sg13g2_buf_2
XBT0 t0 tg0a vddc 0 sg13g2_buf_2
XBDIR dir dira vddc 0 sg13g2_buf_2
XBPDR pdreq lowa vddc 0 sg13g2_buf_2

* klu: the default solver stopped in the carry window (timestep too small at vrefh)
.option klu

.control
set num_threads=1
save i(vddh) i(vddl) i(vrh) v(vddh) v(vddl) v(g0) v(g6) v(pd) v(out)
tran 2n 19.5u 0 5n
let half = v(vddl)[length(v(vddl))-1] / 2
let vdh = v(vddh)[length(v(vddh))-1]
let vdl = v(vddl)[length(v(vddl))-1]
echo "" > power.txt
* sources deliver power with negative current (ngspice's sign)
foreach w 0 1 2
  if $w = 0
    set wn = lo
    let t1 = 8u
    let t2 = 12u
    set pin = g0
  end
  if $w = 1
    set wn = peak
    let t1 = 12.5u
    let t2 = 16.5u
    set pin = g0
  end
  if $w = 2
    set wn = carry
    let t1 = 17.2u
    let t2 = 19.2u
    set pin = g6
  end
  * values a failed measure would leave behind fail in power.py
  let idh = 1
  let idl = 1
  let irh = 1
  let pd_max = 10
  let out_avg = -1
  let g0_first = 0
  let g0_fourth = 0
  meas tran idh avg i(vddh) from=$&t1 to=$&t2
  meas tran idl avg i(vddl) from=$&t1 to=$&t2
  meas tran irh avg i(vrh) from=$&t1 to=$&t2
  meas tran pd_max max v(pd) from=$&t1 to=$&t2
  meas tran out_avg avg v(out) from=$&t1 to=$&t2
  * the code must move in the window: the first and fourth edges of G0 (walking) or G6 (carry)
  meas tran g0_first when v($pin)=$&half cross=1 from=$&t1 to=$&t2
  meas tran g0_fourth when v($pin)=$&half cross=4 from=$&t1 to=$&t2
  let vddh_uw = -idh * vdh * 1e6
  let vddl_uw = -idl * vdl * 1e6
  let vrefh_uw = -irh * 1.1 * 1e6
  let active_uw = vddh_uw + vddl_uw + vrefh_uw
  let edge_span_us = (g0_fourth - g0_first) * 1e6
  echo "vddh_uw $wn $&vddh_uw" >> power.txt
  echo "vddl_uw $wn $&vddl_uw" >> power.txt
  echo "vrefh_uw $wn $&vrefh_uw" >> power.txt
  echo "active_uw $wn $&active_uw" >> power.txt
  echo "edge_span_us $wn $&edge_span_us" >> power.txt
  echo "pd_max_v $wn $&pd_max" >> power.txt
  echo "out_avg_v $wn $&out_avg" >> power.txt
end
.endc
.end
