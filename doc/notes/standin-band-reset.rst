Stand-in in the reset band
==========================

Once the stand-in followed the band bits, a 10-cycle trial of the settling
run at tt stopped at its start check with 10.1 ps of start error against
the 20 ps it needs. dll_ctrl holds its reset band (3) until reset ends and
only then loads the preset band (4), so the first edges after the release
still crossed a band 3 line, which is faster at that vtune. The old
stand-in ignored the bits and ran in band 4 throughout.

The settling run now reads the phase error from the first edge after the
band bits show the band it was started in.

The whole settling run at tt then stopped at the same check with 17.7 ps.
dll_ctrl loaded band 4 at 9.87 ns, and the first n16 edge after that had
been launched while the line was still in band 3, so it crossed both bands.
The next edge read 20.9 ps. The run now starts reading half a reference
period after the band bits show the run's band. Recomputed from the waves
of that run, the start error is 20.94 ps and the other figures of lock do
not move (ripple 0.165 ps, mean error -0.012 ps), while the settling time
reads 18.55 ns instead of 20.05 ns because it is now counted from the first
whole edge in band 4.
