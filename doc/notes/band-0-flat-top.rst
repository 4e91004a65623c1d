Band 0 cannot lock near the top of its vtune window
===================================================

The logic bench at tt (tables from the bench's own run at tt, model) placed
a reference so that band 0's d16 equals T/2 at vtune 0.595 V, 5 % of vdd
below the top of the line table's window (0.63 V), at 3.443 GHz. The walk
reached band 0 and fast mode drove vtune to 0.70 V, but the decisions stayed
slow and rail detection raised the error bit after 256 cycles. The line
bench counts this reference as covered (its highest covered reference is
3.449 GHz).

Band 0 is nearly flat at the top of vtune: d16 is 146.00 ps at 0.49 V and
144.95 ps at 0.63 V, so the top 0.14 V buy 1.05 ps. The detector does not
see d16. Its path (n16 at the control tap, less the mean control buffer
delay) reads 0.20 ps longer than d16 there, and dff_pd flips at -0.09 ps.
The loop's lock point is therefore 0.29 ps above d16, which on this curve
lies beyond 0.63 V, where the table holds its last value. So the case is a
covered reference that the band search flags, the failing case of R11,
over the last 0.2 % of the reference range at the fast end.

The same run locks in band 7 with vtune 5 % of vdd inside the bottom of
the window, where the curve is steep. The bench now also places T/2 1 %
inside the end delay of bands 0 and 7 (3.415 and 1.481 GHz at tt). Nothing is changed here. The line bench's coverage
could be taken from the detector-path delay with the detector's flip skew,
or the window's top could be cut to where band 0 still tunes. The failing
case stays in the logic bench and keeps its row open.
