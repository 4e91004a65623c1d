Detector aperture across corners
================================

A master-slave flip-flop needs its data a few picoseconds ahead of the clock
(-3.4 ps at tt for the plain cell with one inverter on each input). The first
centred designs added two inverters to the clock path and slowed the data
path with dummy gate loads until the flip point sat near zero at tt. The
flip point then moved from -0.2 ps at ff to +1.0 ps at ss (bare flip-flop
bisection at the three corners), because the inverter delays of the clock
path grow faster at ss than the pass-gate write time they cancel.

The kept design gives both paths three inverters and trims the clock with a
1-fin middle stage, its small trim load and the size of the cp inverter. Only
about 2 ps of inverter delay is left to cancel the pass-gate write, so the
corner spread is about 0.5 ps, and the flip point lies within 0.3 ps of zero at
tt, ss and ff (digital bench, bbpd_offset_ps).
