* sweep: s = 2B code B guided, s = 2B + 1 code B free (recorded); -1 before the sweep
VS s 0 dc 0 pwl(0 -1 1 -1)
* the code B = floor(s/2)
BCODE c 0 V = max(0, floor((v(s) + 0.5)/2))
* the first point only (s = 0), once VGBE is set to 1: linearity.sp's guides on the bias and buffer
VGBE gbe 0 0
BGB gb 0 V = (v(s) > -0.5 && v(s) < 0.5 && v(gbe) > 0.5) ? 1 : 0

* the Gray pins into inc/codes.inc's 200 Ohm and kit cells: bit i = floor((B + 2^i)/2^(i+1)) mod 2
BGS0 gs0 0 V = {vddl}*(floor((v(c) + 1.5)/2) - 2*floor((v(c) + 1.5)/4))
BGS1 gs1 0 V = {vddl}*(floor((v(c) + 2.5)/4) - 2*floor((v(c) + 2.5)/8))
BGS2 gs2 0 V = {vddl}*(floor((v(c) + 4.5)/8) - 2*floor((v(c) + 4.5)/16))
BGS3 gs3 0 V = {vddl}*(floor((v(c) + 8.5)/16) - 2*floor((v(c) + 8.5)/32))
BGS4 gs4 0 V = {vddl}*(floor((v(c) + 16.5)/32) - 2*floor((v(c) + 16.5)/64))
BGS5 gs5 0 V = {vddl}*(floor((v(c) + 32.5)/64) - 2*floor((v(c) + 32.5)/128))
BGS6 gs6 0 V = {vddl}*(floor((v(c) + 64.5)/128) - 2*floor((v(c) + 64.5)/256))

* guides: 1 S toward the code's value at a guided point, else a 1 GOhm leak
* one driver (ogl_driver's nodes), from its Gray pin: CTL follows the pin, CTLB its complement
.subckt dcguide_drv pin s x y na nb ia ib ctl ctlb inb
.func on() {v(s) > -0.5 && v(s) - 2*floor((v(s) + 0.5)/2) < 0.5}
.func hi() {v(pin)/vddl}
BX x 0 I = on() ? v(x) - {vdd}*(1 - hi()) : 1e-9*v(x)
BY y 0 I = on() ? v(y) - {vdd}*hi() : 1e-9*v(y)
BNA na 0 I = on() ? v(na) - {vdd}*hi() : 1e-9*v(na)
BNB nb 0 I = on() ? v(nb) - {vdd}*(1 - hi()) : 1e-9*v(nb)
BIA ia 0 I = on() ? v(ia) - {vdd}*(1 - hi()) : 1e-9*v(ia)
BIB ib 0 I = on() ? v(ib) - {vdd}*hi() : 1e-9*v(ib)
BCT ctl 0 I = on() ? v(ctl) - {vdd}*hi() : 1e-9*v(ctl)
BCB ctlb 0 I = on() ? v(ctlb) - {vdd}*(1 - hi()) : 1e-9*v(ctlb)
BIN inb 0 I = on() ? v(inb) - {vddl}*(1 - hi()) : 1e-9*v(inb)
.ends dcguide_drv
* one DPDT's output rails: P at VREFH when the binary bit b = floor(B/w) mod 2 is set (w = 2^i)
.subckt dcguide_rail p q s c w=1
.func on() {v(s) > -0.5 && v(s) - 2*floor((v(s) + 0.5)/2) < 0.5}
.func bit() {floor((v(c) + 0.5)/w) - 2*floor((v(c) + 0.5)/(2*w))}
BP p 0 I = on() ? v(p) - 0.5 - 0.6*bit() : 1e-9*v(p)
BQ q 0 I = on() ? v(q) - 1.1 + 0.6*bit() : 1e-9*v(q)
.ends dcguide_rail
* one node toward the voltage on t, while g is high
.subckt dcguide_node n t g
B1 n 0 I = v(g) > 0.5 ? v(n) - v(t) : 1e-9*v(n)
.ends dcguide_node
