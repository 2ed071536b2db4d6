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
