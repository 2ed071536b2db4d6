* inputs: a logic net's 200 Ohm into kit buffers on VDDL
RCLK clks clka 200
RRST rsts rsta 200
RT6 ts6 ta6 200
RT5 ts5 ta5 200
RT4 ts4 ta4 200
RT3 ts3 ta3 200
RT2 ts2 ta2 200
RT1 ts1 ta1 200
RT0 ts0 ta0 200
RDIR dirs dira 200
RPDQ pdqs pdqa 200
XBCLK clk clka vddl 0 sg13g2_buf_2
XBRST rstn rsta vddl 0 sg13g2_buf_2
XBT6 t6 ta6 vddl 0 sg13g2_buf_2
XBT5 t5 ta5 vddl 0 sg13g2_buf_2
XBT4 t4 ta4 vddl 0 sg13g2_buf_2
XBT3 t3 ta3 vddl 0 sg13g2_buf_2
XBT2 t2 ta2 vddl 0 sg13g2_buf_2
XBT1 t1 ta1 vddl 0 sg13g2_buf_2
XBT0 t0 ta0 vddl 0 sg13g2_buf_2
XBDIR direct dira vddl 0 sg13g2_buf_2
XBPDQ pdreq pdqa vddl 0 sg13g2_buf_2
XCWCLK clk 0 cparasitic c=5f
XCWRST rstn 0 cparasitic c=5f
XCWT6 t6 0 cparasitic c=5f
XCWT5 t5 0 cparasitic c=5f
XCWT4 t4 0 cparasitic c=5f
XCWT3 t3 0 cparasitic c=5f
XCWT2 t2 0 cparasitic c=5f
XCWT1 t1 0 cparasitic c=5f
XCWT0 t0 0 cparasitic c=5f
XCWDIR direct 0 cparasitic c=5f
XCWPDQ pdreq 0 cparasitic c=5f
* analog to digital at mid-rail
.model ogl_adc adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=10p fall_delay=10p
Ain [clk rstn t6 t5 t4 t3 t2 t1 t0 direct pdreq] [d_clk d_rstn d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_dir d_pdreq] ogl_adc
* stepper (rtl/ogl_stepper.sv in Icarus): pins in declared order, vectors MSB first
.model ogl_step d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/ogl_stepper.vvp"]
Astep [d_clk d_rstn d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_dir d_pdreq] [d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0 d_pd d_ready] ogl_step
* digital to analog: 0.3 ns edges (XSPICE's default is 1 ns), 200 Ohm into kit buffers
.model ogl_dac dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=0.3n t_fall=0.3n
Aout [d_g6 d_g5 d_g4 d_g3 d_g2 d_g1 d_g0 d_pd d_ready] [sa6 sa5 sa4 sa3 sa2 sa1 sa0 sapd sardy] ogl_dac
RSA6 sa6 sb6 200
RSA5 sa5 sb5 200
RSA4 sa4 sb4 200
RSA3 sa3 sb3 200
RSA2 sa2 sb2 200
RSA1 sa1 sb1 200
RSA0 sa0 sb0 200
RSAPD sapd sbpd 200
RSARDY sardy sbrdy 200
XSB6 g6 sb6 vddl 0 sg13g2_buf_2
XSB5 g5 sb5 vddl 0 sg13g2_buf_2
XSB4 g4 sb4 vddl 0 sg13g2_buf_2
XSB3 g3 sb3 vddl 0 sg13g2_buf_2
XSB2 g2 sb2 vddl 0 sg13g2_buf_2
XSB1 g1 sb1 vddl 0 sg13g2_buf_2
XSB0 g0 sb0 vddl 0 sg13g2_buf_2
XSBPD pd sbpd vddl 0 sg13g2_buf_2
XSBRDY ready sbrdy vddl 0 sg13g2_buf_2
* ready goes to the AVS controller: a short wire and one gate input
XCWRDY ready 0 cparasitic c=5f
