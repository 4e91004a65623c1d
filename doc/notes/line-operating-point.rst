Operating point of the line failed at ff
========================================

At ff (0.735 V, -40 C) ngspice could not find the operating point of the
line with band varactors ("Transient op failed, timestep too small"). At
the other corners it got there only through gmin stepping, with
singular-matrix warnings on the internal drain node of the varactors: a
device with source and drain tied has no channel conductance in depletion,
so that node hangs on gmin alone.

The line bench therefore needs no operating point. Every bench source
starts at 0 V, the supply ramps up in 60 ps, and the transient starts with
``uic`` from that all-zero state, which is an exact solution. The first
reference edge comes 70 ps after the ramp. The same run at ff then
finished with no warning.

The varactor nodes stay delicate: a run with a 5 ps maximum step stopped
during the supply ramp on the same node, so the bench keeps its maximum
step at 2 ps.
