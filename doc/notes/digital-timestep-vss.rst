ngspice stops at a source breakpoint
====================================

One bisection run of the detector bench stopped with "Timestep too small",
time 591 ps, step 2.5e-25 s, "trouble with node vss#branch" (digital bench,
tt, data edge 1.5 ps before the clock). The time was a breakpoint of the data
source's PWL. Moving that breakpoint by 0.1 ps, or removing the 0 V source
that tied the bench's vss to ground, let the same deck finish, while Gear
integration did not help.

The bench decks now use the ground node itself as vss, so no voltage source
sits on the supply return.
