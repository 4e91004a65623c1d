vtune capacitance ramp too short below 1.83 GHz
===============================================

The vtune capacitance of the line is read from a ramp of vtune with the
line running. The charge is averaged over one half period, because the
line's own charge repeats at that rate, and differenced over the next one,
so the first capacitance comes one half period into the ramp and the last
one half period before its end. The ramp ran from -0.05 to 1.05 of vdd in
2 ns, 0.55 of vdd a nanosecond. With the line driven at the reference
period, a half period of 278 ps at 1.8 GHz puts the first reading at 0.103
of vdd, past the 0.1 point that the stand-in's fit needs, and the run
fails with "vtune points outside the measured span". The limit lies near
1.83 GHz (a half period of 273 ps).

The ramp now passes each end of the window by a half period and 20 ps at
the same rate. At 2.0 GHz and above the old span already does that, so the
run is unchanged there. At 1.8 GHz the ramp runs from -0.064 to 1.064 of
vdd in 2.05 ns. At ff at 1.8 GHz (band 7, run by hand on revision 5ed2f09)
it read 133 fF at 0.1 of vdd falling to 12 fF at 0.9 of vdd, and the
stand-in's fit missed the points by 3.3 fF at most.
