Divider operating point at ff
=============================

At ff (0.735 V, -40 °C) the div4 bench stopped before its transient: gmin
and source stepping both failed and the transient operating point ended with
"timestep too small" (digital bench, ff). The same deck ran at tt and ss. The
twisted ring is a loop of two latches with no reset, so its DC solution is
one of several states and Newton's method has no preferred one.

Every deck of the digital bench now ramps the supply from 0 V in 30 ps and
starts the transient with ``uic``. All of these blocks reach a known state
within their first clock edges, and the figures are taken after that: the
divider skips its first four periods, the deserializer words are checked from
the first load with four shifts behind it, the monitor skips its first
collect, and the detector bisection sets the output with a first clock edge.
