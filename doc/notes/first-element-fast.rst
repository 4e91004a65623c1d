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

The reference buffer now ends in four delay elements on the line's own vtune
and band, and the detector and monitor clocks come from its outputs through
plain tap buffers. The note on the element stages ahead of the line gives the
stage count and the output inverters that it took.
