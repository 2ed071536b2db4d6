Second review of the plan: cases that held
==========================================

Three cases were raised by reading the plan and the specification. Each was run in the shortest
simulation that shows it. The ones that held against the plan are entered here, with what now
handles them and the run that shows it.

1. A power-down pulse shorter than a clock starts no wake hold
--------------------------------------------------------------

The plan released the analog power-down straight from ``pd_req | in_reset`` but timed the wake hold
from a two-flop copy of ``pd_req``. A ``pd_req`` pulse that rises and falls between two clock edges
shuts the bias off, yet no flop sees it: no hold starts and ``ready`` stays high while the bias
restarts. Leaving reset with ``pd_req`` low has the same gap, since ``pd_req`` then has no falling
edge to time the hold from.

Handled in the stepper (``rtl/ogl_stepper.sv``): the analog ``pd`` itself sets the wake
synchroniser asynchronously and clears ``ready`` at once; the hold counts from the synchronised
release of ``pd``, so a short pulse and the end of reset both start it. Shown by the directed cases
in Icarus (``tb/ogl_stepper_wake_cases.sv``, signoff bench ``stepper_cases``, rows
``stepper_case_failures`` and ``stepper_case_checks``): a 300 ns pulse 100 ns after an edge, and
reset released with ``pd_req`` low.

3. ``ready`` rose while the output could still be far from target
-----------------------------------------------------------------

The plan raised ``ready`` when the code equalled the target and no hold was active. After a direct
load from 0 to 127, that is one clock after the load, while the output may need up to 2 us; after a
wake released just before a clock edge, the synchroniser and hold end about 2.5 us later while the
output is allowed 3 us.

Handled in the stepper: ``ready`` now means "output settled". It is a registered flop, cleared at
once by ``pd``, and rises one clock after a walked step reaches target, four clocks (2 us) after a
direct load, and five clocks after the synchronised power-down release (at least 3 us after ``pd``
falls). The directed cases check each delay against the time of the code change or of ``pd``'s fall.

2. Wake was timed only at code 127, hiding an output jump at low codes
----------------------------------------------------------------------

The plan timed wake only at code 127, at least 10 LSB from the 500 mV power-down clamp. After reset
the code is 0, whose target (502 mV) lies 2 mV above the clamp, so a wake there is within the band
from the start and its timing can't fail, while the output stage, released with its nMOS gate near
0 V, lets the pMOS load charge the 5 pF before the gate catches up: a first run of the buffer's
power-down showed a 270 mV jump at typical.

Handled in the buffer (``ip/ogl_buffer.sp``): until a fixed RC time after PD falls (longer than the
bias's start-up at every corner) the output stays clamped and the second stage's gate is tied to a
replica of the output unit, so the stage comes up balanced and is released at its working point.
The wake bench now runs a wake at the held code 0 after reset as well as at 127 (after a power-down
released just after a clock edge), times each to the last entry into the 0.5 LSB band, and replaces
the 10 LSB rule at code 0 by a check that the bias is live; it prints the code-0 wake's largest
departure. Rows ``wake`` (the worse of the two) and ``wake_code0`` of the project's configuration
hold them; the startup bench's case 3 (PD release at a code-0 input) shows the same departure on
bias and buffer alone.
