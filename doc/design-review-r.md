# Design review: findings R1-R9 and what shows each

The findings of the design review of the first plan (the review's own document, "olegrayladder -
design review of the first plan", section Serious), each with the bench, test or run in this
project that shows it, the figure that run gave and its status. All figures are schematic (the
core is not drawn yet), from `signoff sim` runs of the named bench and corner without mismatch
unless said, and from the sign-off run recorded in the README's results table.

| finding | what shows it | figure (run) | status |
|---|---|---|---|
| R1 DPDT overlap at the swap | driver bench (one bit-6 driver at bit 6's load; the corner's supplies, VDDH 3.6 V against VDDL 1.08 V, supply order), rows driver_overlap, driver_supply_order, driver_gap_min, driver_gap_max, driver_rise; ramp bench's bit-6 gap and overlap (row ramp_bit6_overlap) | both gates high together at most 0.065 V (driver, fast_hot, sign-off run; limit 0.8 V); gap 0.78-0.98 ns; turn-on 0.08-0.11 ns; supply order at most 0.066 V; in the walk the gap is at least 0.83 ns and the overlap at most 0.018 V (ramp, three corners) | shown, met at every corner |
| R2 ladder RC spread at the carry | unit-resistance study (make ru-study, doc/ru-study.md); ramp bench's 63<->64 excursion | 63<->64 at OUT: 0.76 / 0.41 / 1.60 mV at 5 / 10 / 20 kOhm (ru_study, tt); 10 kOhm chosen; the walk's worst excursion 0.39 mV tt, 0.32 mV slow_cold, 1.91 mV fast_hot (ramp, sign-off run) | shown; binding row met; the stretch row (1.2 mV) missed at fast_hot, pending |
| R3 switch sizing | switch_ron bench (row switch_ron_budget); switch-only DNL: core_dc and linearity without mismatch | smallest budget/Ron 1.81 (fast_hot); switch-only DNL 0.040 / 0.039 / 0.048 LSB at tt / slow_cold / fast_hot (core_dc; budget 0.10) | shown, met |
| R4 reference impedance and current | references through 5 Ohm in every bench; superposition figure of core_dc and linearity; VREFH current range in core_dc | superposition 0.147 LSB at tt (core_dc; budget 0.15), 0.170 at fast_hot; at OUT with the buffer 0.154 LSB at tt (linearity, sign-off run); VREFH 12.5-52.4 uA at tt | shown; met at the core at typical, 0.004 LSB over at OUT |
| R5 wake path and its start | stepper: pd = pd_req or in_reset, combinational; wake bench times from pd_req's edge released just after a clock edge (the synchroniser's worst phase) | wake 2232 ns worst, slow_cold (wake, sign-off run; row 3000 ns) | shown, met |
| R6 figures that pass vacuously | each measure's tests (tests/): a known answer, both orders of a worst, a missing or garbled input fails, a log with the transient fallback fails; startup judged against a forced-live copy (no figure below 90 % of it; its test with a bias that never starts fails); the excursion window holds both end values; settle and wake windows start 0.9 / 10 LSB away; the code-0 wake is judged with the bias checked live | make test | shown by the tests |
| R7 stability bench | stability bench: bias + buffer into 5 pF, Tian's double injection between OUT and INN | PM 65.3 deg worst (fast_hot, 3.0 V; sign-off run), row 55 | shown, met |
| R8 bias spread carried to the buffer | phase_margin row at every corner and 3.0 / 3.3 / 3.6 V; slew printed by the settling bench at slow_cold | PM 65.3-70.2 deg; slew 2.29 up, 2.30 down V/us at slow_cold (target 2 V/us, no row); jump settles in 678 ns (row 2000) (settling and stability, sign-off run) | shown, met |
| R9 direct mode with a half-changed target | target and direct synchronous to clk in the stepper; the stepper's self-checking bench and the flow's input delays | not built yet | pending (stepper_bench, flow) |

The minor findings: supply order (driver bench, row driver_supply_order); reltol 1e-4 on every
transient bench (signoff's options for every bench); ready (now "output settled": the second
review's case 3, rows stepper_case_failures and ready_after_settled); CI time (the ramp corners
run in parallel; linearity and core_dc are operating-point sweeps; the power bench is a 16 us
window).
