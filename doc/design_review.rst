Design review table
===================

Every finding of the three reviews, with its fix (or the reason for none), the test or run that
shows it, its figure and its status. The reviews: the design review of the first plan (R1-R9 and
its minor findings), the second review of the plan (cases 1-3), the review of the first landed
design (L1-L6 and its minor findings), and the review of the core's change of architecture for
L4 (F1-F3), made by a helper with no part in that change.

Unless a row names another run, a figure comes from the sign-off run of the clean-clone CI run of commit f84b5b3 (the README's
results table): the core extracted from its drawing (capacitance), the bias, buffer and stepper
as schematic, the three sign-off corners, 20 seeded mismatch samples a corner where the row asks.

Severity: serious (a binding row at risk), minor (no binding row at risk), doc (a document only).

.. list-table::
   :header-rows: 1
   :widths: 8 7 30 20 20 15

   * - case
     - severity
     - fix, or the reason for none
     - test or run
     - figure
     - status
   * - R1 DPDT overlap at the swap
     - serious
     - level shifter with a break-before-make NOR pair a bit (ogl_driver); drivers sized to their
       drawn gate lines
     - driver bench (bit 6's driver with its switches, ogl_comp and 520 fF of drawn gate line; the
       corner's supplies and VDDH 3.6 V against VDDL 1.08 V); ramp bench's bit-6 overlap
     - both gates high at most 0.075 V (slow_cold; limit 0.8 V); in the walk at most 0.029 V
     - met at every corner and crossing (doc/crossings.md)
   * - R2 ladder RC spread at the carry
     - serious
     - 10 kOhm units (unit study, doc/ru-study.md); MIM caps at the midpoints of legs 6 and 5 even
       the legs' arrival (doc/excursion.md)
     - ramp bench, 63<->64 step
     - 63<->64 at most 0.159 mV (fast_hot, extracted core, run ramp48)
     - met
   * - R3 switch sizing
     - serious
     - every switch a whole number of 20 um unit nMOS: 48, 48, 24, 12, 6, 4, 2 units for bits 6..0
     - switch_ron bench (rows switch_ron_budget, switch_ron_budget_hot_3v0); core_dc without
       mismatch
     - budget/Ron at least 1.81 (fast_hot), 1.25 hot at 3.0 V (slow_cold process), 1.02 at the
       ss, bcs crossing; switch-only DNL 0.045 / 0.045 / 0.054 LSB (tt / slow_cold / fast_hot,
       core_dc, run v48dc; budget 0.10)
     - met at every corner and crossing
   * - R4 reference impedance and current; superposition budget 0.15 LSB
     - serious
     - references through 5 Ohm in every bench. The budget was traded under L4: the switches are
       sized for the step excursion and the switch budget, and the model carries each bit's switch
       resistance as its own term
     - core_dc's superposition figure
     - 0.166 / 0.151 / 0.193 LSB (tt / slow_cold / fast_hot, core_dc, extracted, run v48dc)
     - over the plan's 0.15 at the core; the model carries it: model_agreement 0.0052 LSB at tt
       (limit 0.3)
   * - R5 wake path and its start
     - serious
     - pd = pd_req or in_reset, combinational; the wake bench releases pd just after a clock edge
     - wake bench (row wake)
     - 2022 ns (slow_cold; limit 3000)
     - met
   * - R6 figures that pass vacuously
     - serious
     - every measure fails on a missing, short or garbled input and on a transient operating
       point; start-up judged against a copy forced live, and a bias that did not start gives no
       time; excursion windows hold both end values
     - make test (tests/); row startup_live; fault kick_gate
     - startup_live at least 0.9 of the live copy's current; with the kick gated wrong the row
       fails (fault run)
     - shown by the tests and the fault
   * - R7 stability bench
     - serious
     - bias and buffer into 5 pF, Tian's double injection between OUT and INN
     - stability bench (row phase_margin)
     - 69.98 deg worst (fast_hot, 3.0 V; limit 55)
     - met
   * - R8 bias spread carried to the buffer
     - serious
     - phase margin at every corner, at 3.0, 3.3 and 3.6 V and at three input codes
     - stability and settling benches
     - PM 69.98-73.6 deg; settle_jump 630 ns (slow_cold; limit 2000)
     - met
   * - R9 direct mode with a half-changed target
     - serious
     - target and direct sampled on clk in the stepper
     - the stepper's self-checking bench (direct loads land on the target, checked at every clock
       edge; rows logic_bench, logic_checks) and the flow's input delays (row flow_setup)
     - 0 failures in 1296 checks; setup slack 3.73 ns at the worst of slow and fast
     - met
   * - first review, minor: supply order
     - minor
     - the driver's outputs low while VDDL is absent
     - driver bench, VDDL ramped after VDDH (row driver_supply_order)
     - at most 0.073 V (slow_cold; limit 0.8)
     - met
   * - first review, minor: transient accuracy
     - minor
     - reltol 1e-4 with gear on every bench
     - signoff's options of both configurations
     - --
     - done
   * - first review, minor: ready
     - minor
     - ready means "output settled" (second review, case 3)
     - rows stepper_case_failures, ready_after_settled
     - see case 3
     - done
   * - first review, minor: CI time
     - minor
     - see L6
     - .ci/run
     - see L6
     - see L6
   * - second review, case 1: a pd_req pulse shorter than a clock started no wake hold
     - serious
     - the analog pd sets the wake synchroniser asynchronously and clears ready at once; the hold
       counts from pd's synchronised release, so a short pulse and the end of reset both start it
     - stepper_cases (Icarus, tb/ogl_stepper_wake_cases.sv): a 300 ns pulse 100 ns after an edge,
       reset released with pd_req low
     - 24 checks, 0 failures
     - met
   * - second review, case 2: wake timed only at code 127 hid a jump at code 0
     - serious
     - the buffer's clamp and a tie of its second stage's gate to a replica held for a fixed RC
       time after PD falls (doc/buffer.md); the wake bench also wakes at code 0
     - wake bench (row wake_code0); startup bench case 3 (code-0 peak)
     - 1508 ns (slow_cold; limit 3000)
     - met
   * - second review, case 3: ready rose while the output could be far from target
     - serious
     - ready registered, cleared at once by pd, rising one clock after a walked step, four after a
       direct load, five after the synchronised wake release
     - stepper_cases; wake bench (row ready_after_settled)
     - ready at least 1459 ns after OUT settled (slow_cold)
     - met
   * - L1 linearity sweep without a value at fast_hot (solver path)
     - serious
     - the DC sweep is one guided dc analysis: every code's latch guesses from its pins, the bias
       and buffer guesses carried from the previous code, code 0's from a short start-up
       transient at the corner (doc/buffer.md, doc/failures.md)
     - linearity and core_dc, 20 samples at each corner
     - a value in all 60 runs; DNL 0.244 LSB, INL 0.159 LSB (fast_hot sample 9); offset 3 sigma
       9.85 mV (fast_hot)
     - met
   * - L2 OUT not clamped with VDDH up and VDDL absent
     - serious
     - power-down is the state without VDDL: the PD shifter reads "down" when VDDL is absent
     - vddl_late bench (row pd_without_vddl)
     - OUT within 0.0001 mV of VREFL (fast_hot; limit 20 mV)
     - met at every corner and crossing
   * - L3 buffer tail out of saturation at fast, hot, 3.0 V, code 127; PM at one input only
     - serious
     - pMOS mirror units 6/1 um (W/L 6) for the tail's headroom; the stability bench at inputs
       0.502, 0.8 and 1.098 V, every supply
     - stability bench (row phase_margin); a scratch operating point at fast_hot, 3.0 V, code 127
       (doc/buffer.md)
     - tail 0.13 V above Vdsat at code 127, current 1.8 % lower than at code 0; PM 69.98 deg worst
     - met
   * - L4 one-code step excursion followed the switch width
     - serious
     - switches 48 units for bits 6 and 5 (not 72), complementary dummy devices on their rails
       (ogl_comp), MIM caps at the midpoints of legs 6 and 5 (doc/excursion.md,
       doc/attempts/step_glitch_stretch.md)
     - ramp bench (rows step_glitch, step_glitch_stretch); per-bit table in doc/excursion.md
     - 0.254 mV worst (fast_hot; extracted core); limits 2.3 and 1.2 mV
     - met, the stretch row too
   * - L5 wire resistance unseen by extraction; gate nets near the ladder
     - serious
     - rails on Metal4, Metal5 and TopMetal1 in parallel fed at each switch's middle; gate lines
       kept off ladder nodes
     - layout/wire_r.py and a core_dc run with those resistances (doc/wire-resistance.md);
       extracted coupling; ramp with a planted 1 fF ctlb6-LAD (doc/excursion.md)
     - with wire R: DNL 0.034 / 0.034 / 0.041 LSB, superposition up 0.011-0.013 LSB; 0 fF gate to
       ladder extracted; 0.06 mV per fF planted
     - met
   * - L6 CI did not fit a smaller machine
     - serious
     - DC sweeps as one dc analysis; KLU on the ramp; the longest benches start first; both
       configurations in parallel
     - .ci/run prints wall and CPU time
     - 29 min 44 s wall, 109.1 core-minutes of CPU on 8 cores (commit f84b5b3, with the model,
       stepper and flow benches; 34 min at 7b3b90a, its ramp at slow_cold 30 min of it)
     - met
   * - L, minor: the power window held low codes only
     - minor
     - the power bench takes the worst of a walking window at codes 38-46 and a window dithering the
       carry 63<->64 (bit 6 and ogl_comp toggling every clock)
     - power bench (row power)
     - 505.6 uW in the carry window, 347 uW at the peak codes (tt; the buffer's wake replica
       adds about 50 uW)
     - met
   * - L, minor: gap 0.98 ns at slow_cold before drawn loads
     - minor
     - the driver bench carries the drawn gate line (520 fF); drivers resized with the switches
     - driver bench (row driver_gap_max)
     - 0.815 ns longest (slow_cold; limit 1.0), 0.87 ns at the ff, 3.0 V crossings
     - met
   * - L, minor: extracted MOS cards must keep ng or junction areas
     - minor
     - layout/merge_fingers.py joins Magic's one card per finger into one card per device with
       its drawn junction areas
     - LVS and the merged netlist (doc/layout.md)
     - 1944 fingers into 212 cards
     - done
   * - L, minor: bit 0's fingers differ from the others
     - minor
     - every switch is a whole number of one 20 um unit nMOS (bit 0: 2 units)
     - ip/ogl_dpdt.sp, LVS
     - --
     - done
   * - L, minor: HV gates see VDDH up to 3.6 V against the 3.3 V rating
     - minor
     - none in the circuit: the HV devices are the kit's for this supply; the datasheet states it
     - datasheet, Limits
     - --
     - stated
   * - F1 switch budget missed hot at 3.0 V (bits 1 and 0 rounded down)
     - minor
     - every switch widened by a fifth (48, 48, 24, 12, 6, 4, 2 units); the case kept as the row
       switch_ron_budget_hot_3v0
     - switch_ron bench at 110 C, 3.0 V
     - 1.25 (slow_cold process); 1.02 at the ss, bcs crossing (doc/crossings.md)
     - met
   * - F2 the power bench never toggled bits 6 and 5
     - minor
     - the carry window (see the power row above)
     - power bench
     - 505.6 uW in the carry window, 347 uW at the peak codes (tt; the buffer's wake replica
       adds about 50 uW)
     - met
   * - F3 ogl_comp's gate load stated as 2 %
     - doc
     - corrected to 3.9 % in doc/core.md
     - --
     - --
     - done
   * - review of the core's change, open: superposition over 0.15 LSB
     - --
     - the model carries each bit's switch resistance (see R4)
     - model_agreement
     - 0.0052 LSB at tt
     - met
   * - datasheet claims beyond what holds: current without VDDL, OUT's load, wake overshoot
     - doc
     - stated: that current is the bias and buffer's alone (drivers draw until VDDL is up); OUT
       into the regulator's 5 pF; the wake figure at the three corners judged only
     - --
     - --
     - done
