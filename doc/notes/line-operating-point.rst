Operating point of the line failed at ff
========================================

At ff (0.735 V, -40 C) ngspice could not find the operating point of the
line with band varactors ("Transient op failed, timestep too small"). At
the other corners it got there only through gmin stepping, with
singular-matrix warnings on the internal drain node of the varactors: a
device with source and drain tied has no channel conductance in depletion,
so that node hangs on gmin alone.

The line bench therefore needs no operating point. Every bench source
starts at 0 V, the supply ramps up in 100 ps, and the transient starts with
``uic`` from that all-zero state, which is an exact solution. The first
reference edge comes 70 ps after the ramp. The same run at ff then
finished with no warning.

At ff the run also lost its time step later, with "timestep too small" on
a driver node at the line input: at 228 ps with a 3 ps maximum step and at
602 ps with 2 ps, while the same deck ran with 1.5 ps (line bench, ff,
bands 0 to 2). Tolerances, Gear integration, larger gmin, more Newton
iterations and grounding the varactors' thermal node did not help. The
bench uses a 1.5 ps maximum step below 0 C and 3 ps elsewhere, and repeats
a run that loses its step once with 1.5 ps.
