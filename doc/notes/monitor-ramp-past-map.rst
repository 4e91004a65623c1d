Monitor ramp past the end of the line map
=========================================

At ff, mismatch seed 11's fast-side ramp at 2.1 GHz asked for an error
beyond the last point of the nominal vtune map, since that seed's line sits
a few ps off the map. ``vtune_for_error`` refuses a target outside the map,
so the ramp was never built and the run stopped (monitor bench, ff,
revision 912d67d, seed 11 run through the bench's own functions).

The ramp ends are now found by ``monitor.vtune_reaching``, which carries
the map on along its end segment past either end and fails when the vtune
it needs leaves the map's vtune window (revision 1df9efe, with tests of a
target inside, past either end, in both orders of the map, and beyond the
limits or on a garbled curve). The seed's trip is still read from its own
waves, so the extrapolated ramp end only sets where the ramp starts and
stops.
