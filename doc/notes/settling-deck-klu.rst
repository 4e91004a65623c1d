KLU on the settling deck
========================

ngspice is built with KLU but runs the settling and step decks on its SPARSE
solver, and KLU was tried as a way to cut their cost. The tt step deck of
the CI run of revision 99a554a (longer period, band 4, monitor as a load
only, schematic) was run for 26 ns with ``.options klu`` added and nothing
else changed.

The run stopped 20 ps in, after 31 s, with "singular matrix: check node
xdut.vtune" twice and then "Timestep too small; time = 2.00384e-11,
timestep = 2.5e-24". The same deck on SPARSE runs through. At 20 ps the
reference's first edge starts. Under ``uic`` vtune is held only by cint,
the stand-in's charge-defined capacitance and the off switches of the pump
and preset, and that is the node KLU names. Why KLU fails there and SPARSE
does not was not looked into further.

The decks stay on SPARSE. Making KLU run would need a change to the
stand-in's vtune load or to the solver options in the signoff header, and
its speed was never measured here.
