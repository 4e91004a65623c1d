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
