# Design failures met

Each failure met while designing, with its cause and fix. Figures name the run that made them.

## Stepper: ready glitched high for zero time at a direct load

Seen in the directed wake and ready cases (tb/ogl_stepper_wake_cases.sv, Icarus): at the clock edge
of a direct load, ready rose and fell within one simulation time step. Cause: ready was a
combination of flops that change on the same edge (the code reaching target and the settle counter
being loaded), so in silicon it is a real hazard on a port that the AVS controller reads. Fix: ready
is registered from the settle state, and only the power-down path clears it asynchronously.
