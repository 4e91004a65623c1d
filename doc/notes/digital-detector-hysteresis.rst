Detector flip-point hysteresis
==============================

The first dff_pd was the plain master-slave flip-flop with a clocked-inverter
keeper in the master. Its flip point for rising data moved with the previous
output: -1.9 ps after a 0 and -0.2 ps after a 1 at tt (aperture bisection of
the bbpd bench against a bisection of the bare flip-flop). In lock the
decisions alternate, so this would have acted as a 1.7 ps dead zone.

Two stores of the last decision caused it. When the clock rises, the slave
pass gate opens onto the master output while the master is still resolving,
and the slave node, which holds the old output, pulls it by charge sharing.
The stack node between the two keeper transistors also floats through the
transparent phase with a charge set by the last decision, and dumps it onto
the master node when the keeper turns on.

The slave is now fed from its own 1-fin inverter (``mo``), so it loads the
master only through a gate, and the keeper is an always-driven inverter
followed by a pass gate, which has no floating node. The dependence on the
previous output fell to 0.16 ps at tt, 0.22 ps at ss and 0.15 ps at ff
(digital bench, bbpd_hysteresis_ps). The bench now bisects the flip point after a 0 and after
a 1 and reports the worse of the two.
