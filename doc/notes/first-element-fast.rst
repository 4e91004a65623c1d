First element fast at the wraps
===============================

The cycles run at tt (CI, band 4) prints the 32 spacings of its last cycle.
Inside each half they lie between 14.6 and 16.9 ps, but the two wrap spacings,
p16 to n1 and n16 to p1, read 11.3 and 11.0 ps, 4.6 ps short of T/32, while the
static error of the same run is -0.06 ps.

In lock the wrap spacing from p16 to n1 equals the delay of the first element.
The first element is driven by the reference buffer, whose edge is much
sharper than that of a varactor-loaded tap, so it is about 4.6 ps faster than
the elements that follow, and the loop spreads the difference over the other
fifteen. Elements 2 and 3 also alternate by about 1 ps as the disturbance of
the input edge dies out.

This is not fixed yet. The first element needs an input edge like a tap's, for
example from a dummy element ahead of the line or a reference buffer whose
output stage is sized to a tap's edge rate, with the replica resistors tuned
again afterwards. The mismatch spacing bench, which judges all 32 spacings,
is not built yet, so the row stands in the pending list with this reason.
