Fast-mode step outside its budget at both ends of vtune
=======================================================

The model bench turns the measured vtune steps into steps of d16 through
the line table, for every band and temperature, over the duty window of
1/8 to 7/8 of vdd. At tt the largest step is 0.61 ps (125 °C, band 1, low
vtune) and the smallest 0.0003 ps (high vtune), against the budget of at
most 0.35 and at least 0.08 ps (model, tables from the model bench at tt).

Both ends come from the tuning curve. Below 0.3 of vdd an element tunes by
about 20 to 30 ps/V, so a 1.5 mV up step there moves d16 by half a
picosecond, and above 0.7 of vdd the line hardly tunes at all, so any step
is lost in it. cint alone cannot fix both ends, because the ratio of the
gains is over a hundred. The loop's bandwidth and its ripple in lock
therefore depend on where in vtune it locks, which the band choice sets
(see the note on tuning room for heating).

Nothing is changed in the circuit here. The steps were measured by the pump
bench's own step deck in that run. The bandwidth row must be shown at the
steepest operating point that the logic can settle on.
