Stand-in line wandered with the time step
=========================================

The first settling run at tt locked at 29.9 ns and then showed 2.6 ps of
ripple peak to peak while vtune stood still within 0.1 mV. The ref edges were
steady to 0.03 ps, but the stand-in's n16 moved by up to 2 ps from one cycle
to the next.

Each stand-in element was an RC stage driven by a 5 mV-wide comparator. The
onset of every stage then fell somewhere between two time steps of up to 2 ps,
and the integration error of 17 stages added up. A stand-in alone, with a
source elsewhere that forced odd time steps, reproduced 2.2 ps peak to peak.

The comparator is now 40 mV wide, so the time step control sees the onset and
resolves it, and the same check gave 0.19 ps. The wider comparator adds a
steady 15 ps to the line, which a calibration takes out: the stand-in is run
at each vtune of the table, and its polynomials are corrected twice. On a
synthetic table the error after two rounds is 0.06 ps on d16 and 0.17 ps on
the buffer delay.
