The monitor under mismatch at ss
================================

The monitor bench at ss (revision 23cfbad, schematic, two seeds) met both
rows without mismatch: the trips lay within 0.6 ps of the ideal window at
every frequency, the floor read 13.59 ps and the ceiling 18.86 ps (ends of
the brackets). With mismatch, seed 11 moved both trips that the seeds run
the same way, by about 3.5 ps toward a slow line:

==========================  ===========  ===========  ===========
Trip (ps)                   nominal      seed 11      seed 12
==========================  ===========  ===========  ===========
slow side at 1.8 GHz        +18.40       +22.06       +16.21
fast side at 2.1 GHz        -14.19       -10.66       -13.99
line against nominal map    0            +5.9, +4.0   +2.8, +2.0
==========================  ===========  ===========  ===========

The last line is the seed's own line against the nominal map at the
slow-side (1.8 GHz) and the fast-side (2.1 GHz) hold. With seed 11 the top
of the slow-side bracket reads 22.57 ps, so ``monitor_ceiling`` misses at
ss, and the bottom of the fast-side bracket reads 10.13 ps, 0.13 ps from
the floor. The architecture leaves ±3.5 ps for aperture, replica residual
and mismatch together, and one seed of two takes all of it.

A shift of both trips in one direction moves the window against n16 and
ref, as a slower monitor clock path (ref_re and ref_rl against the line
input) or faster control tap buffers on n15 and d17n would. Which devices
of seed 11 do it was not run down, and no fix was tried. The skew bench
measures the clock paths without mismatch only. The ceiling stays in
``signoff/pending`` with this figure.
