`include "constants.vams"
`include "disciplines.vams"

module olegrayladder(VDDH, VDDL, VSS, VREFH, VREFL, G6, G5, G4, G3, G2, G1, G0, PD, OUT);
inout VDDH, VDDL, VSS, VREFH, VREFL, G6, G5, G4, G3, G2, G1, G0, PD, OUT;
electrical VDDH, VDDL, VSS, VREFH, VREFL, G6, G5, G4, G3, G2, G1, G0, PD, OUT;
electrical lad, x, live;
electrical h6, h5, h4, h3, h2, h1, h0, l6, l5, l4, l3, l2, l1, l0, n6, n5, n4, n3, n2, n1, n0;

// ladder: VIN = (VREFH - VREFL) (wh + sum w_i b_i) + vsw above VREFL, LAD = VREFL + (1 + kcm) VIN + vos
parameter real w6 = 0.5;
parameter real w5 = 0.25;
parameter real w4 = 0.125;
parameter real w3 = 0.0625;
parameter real w2 = 0.03125;
parameter real w1 = 0.015625;
parameter real w0 = 0.0078125;
parameter real wh = 0.00390625;
// switches: vsw is the rail-swapping network's departure from its ideal, R = ru, legs 2R,
// termination 4R to each reference, bit i's switch rh_i on the VREFH rail, rl_i on the VREFL rail;
// defaults: the model bench's fit at tt (doc/model.md)
parameter real ru = 9.99e3 from (0:inf);
parameter real rh6 = 3.16 from (0:inf);
parameter real rh5 = 3.17 from (0:inf);
parameter real rh4 = 6.30 from (0:inf);
parameter real rh3 = 12.6 from (0:inf);
parameter real rh2 = 25.1 from (0:inf);
parameter real rh1 = 38.1 from (0:inf);
parameter real rh0 = 76.5 from (0:inf);
parameter real rl6 = 2.27 from (0:inf);
parameter real rl5 = 2.26 from (0:inf);
parameter real rl4 = 4.55 from (0:inf);
parameter real rl3 = 9.10 from (0:inf);
parameter real rl2 = 18.2 from (0:inf);
parameter real rl1 = 27.6 from (0:inf);
parameter real rl0 = 55.9 from (0:inf);
// buffer: single pole at gbw, sr limited by tanh, offset vos at VREFL rising by kcm per volt of
// input; defaults: the bench at tt
parameter real gbw = 1.75e6 from (0:inf);
parameter real sr = 5.64e6 from (0:inf);
parameter real vos = -54e-6;
parameter real kcm = 0.11e-3;
parameter real rout = 100 from (0:inf);
// power-down clamp of the buffer's state to VREFL: 1 ns on its 1 pF
parameter real gcl = 1e-3 from (0:inf);
// wake: bias and buffer live after tau_wake
parameter real tau_wake = 300e-9 from (0:inf);
// supplies
parameter real iddh = 80e-6;
// logic threshold's smoothing, V
parameter real vsm = 0.02 from (0:inf);

real vth, g6, g5, g4, g3, g2, g1, g0, b6, b5, b4, b3, b2, b1, b0, up, frac, ideal, vsw, vin, err, on;

analog begin
    // gray to binary: b6 = g6, b(i) = b(i+1) xor g(i)
    vth = V(VDDL, VSS) / 2;
    g6 = 0.5 * (1 + tanh((V(G6, VSS) - vth) / vsm));
    g5 = 0.5 * (1 + tanh((V(G5, VSS) - vth) / vsm));
    g4 = 0.5 * (1 + tanh((V(G4, VSS) - vth) / vsm));
    g3 = 0.5 * (1 + tanh((V(G3, VSS) - vth) / vsm));
    g2 = 0.5 * (1 + tanh((V(G2, VSS) - vth) / vsm));
    g1 = 0.5 * (1 + tanh((V(G1, VSS) - vth) / vsm));
    g0 = 0.5 * (1 + tanh((V(G0, VSS) - vth) / vsm));
    b6 = g6;
    b5 = b6 + g5 - 2 * b6 * g5;
    b4 = b5 + g4 - 2 * b5 * g4;
    b3 = b4 + g3 - 2 * b4 * g3;
    b2 = b3 + g2 - 2 * b3 * g2;
    b1 = b2 + g1 - 2 * b2 * g1;
    b0 = b1 + g0 - 2 * b1 * g0;

    // switch network: VREFH rail h6..h0, VREFL rail l6..l0, ladder nodes n6 (LAD) .. n0
    I(VREFH, h6) <+ V(VREFH, h6) / rh6;
    I(h6, h5) <+ V(h6, h5) / rh5;
    I(h5, h4) <+ V(h5, h4) / rh4;
    I(h4, h3) <+ V(h4, h3) / rh3;
    I(h3, h2) <+ V(h3, h2) / rh2;
    I(h2, h1) <+ V(h2, h1) / rh1;
    I(h1, h0) <+ V(h1, h0) / rh0;
    I(VREFL, l6) <+ V(VREFL, l6) / rl6;
    I(l6, l5) <+ V(l6, l5) / rl5;
    I(l5, l4) <+ V(l5, l4) / rl4;
    I(l4, l3) <+ V(l4, l3) / rl3;
    I(l3, l2) <+ V(l3, l2) / rl2;
    I(l2, l1) <+ V(l2, l1) / rl1;
    I(l1, l0) <+ V(l1, l0) / rl0;
    // legs 2R: on the VREFH rail where b_i = 1
    I(h6, n6) <+ b6 * V(h6, n6) / (2 * ru);
    I(h5, n5) <+ b5 * V(h5, n5) / (2 * ru);
    I(h4, n4) <+ b4 * V(h4, n4) / (2 * ru);
    I(h3, n3) <+ b3 * V(h3, n3) / (2 * ru);
    I(h2, n2) <+ b2 * V(h2, n2) / (2 * ru);
    I(h1, n1) <+ b1 * V(h1, n1) / (2 * ru);
    I(h0, n0) <+ b0 * V(h0, n0) / (2 * ru);
    I(l6, n6) <+ (1 - b6) * V(l6, n6) / (2 * ru);
    I(l5, n5) <+ (1 - b5) * V(l5, n5) / (2 * ru);
    I(l4, n4) <+ (1 - b4) * V(l4, n4) / (2 * ru);
    I(l3, n3) <+ (1 - b3) * V(l3, n3) / (2 * ru);
    I(l2, n2) <+ (1 - b2) * V(l2, n2) / (2 * ru);
    I(l1, n1) <+ (1 - b1) * V(l1, n1) / (2 * ru);
    I(l0, n0) <+ (1 - b0) * V(l0, n0) / (2 * ru);
    // series R
    I(n6, n5) <+ V(n6, n5) / ru;
    I(n5, n4) <+ V(n5, n4) / ru;
    I(n4, n3) <+ V(n4, n3) / ru;
    I(n3, n2) <+ V(n3, n2) / ru;
    I(n2, n1) <+ V(n2, n1) / ru;
    I(n1, n0) <+ V(n1, n0) / ru;
    // termination 4R to each reference pin
    I(VREFH, n0) <+ V(VREFH, n0) / (4 * ru);
    I(VREFL, n0) <+ V(VREFL, n0) / (4 * ru);
    ideal = 1.0 / 256 + b6 / 2 + b5 / 4 + b4 / 8 + b3 / 16 + b2 / 32 + b1 / 64 + b0 / 128;
    vsw = V(n6, VREFL) - V(VREFH, VREFL) * ideal;

    // ladder, and the buffer's offset
    frac = wh + w6 * b6 + w5 * b5 + w4 * b4 + w3 * b3 + w2 * b2 + w1 * b1 + w0 * b0;
    vin = V(VREFH, VREFL) * frac + vsw;
    V(lad, VSS) <+ V(VREFL, VSS) + (1 + kcm) * vin + vos;

    // power-down: PD high or VDDL absent (below 0.6 V)
    up = 0.5 * (1 + tanh((vth - V(PD, VSS)) / vsm)) * 0.5 * (1 + tanh((V(VDDL, VSS) - 0.6) / vsm));
    // live follows up through tau_wake
    I(live, VSS) <+ tau_wake * ddt(V(live, VSS)) + V(live, VSS) - up;
    on = 0.5 * (1 + tanh((V(live, VSS) - 0.5) / 0.02));

    // buffer: dV(x)/dt = sr tanh(2 pi gbw err / sr) while live, else x clamped to VREFL
    err = V(lad, x);
    I(x, VSS) <+ 1e-12 * ddt(V(x, VSS)) - on * 1e-12 * sr * tanh(`M_TWO_PI * gbw * err / sr)
                 + (1 - on) * gcl * V(x, VREFL);
    I(OUT, VSS) <+ (V(OUT, VSS) - V(x, VSS)) / rout;

    // supply current
    I(VDDH, VSS) <+ iddh * up;
end
endmodule
