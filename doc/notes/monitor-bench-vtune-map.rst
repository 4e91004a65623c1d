The monitor bench's vtune map
=============================

The monitor bench places each ramp by a map of phase error against vtune
in the band that dll_ctrl settles on. The first version took the map from
the transistor line table alone (d16 less T/2). A first run of that version
at tt at 2.0 GHz, with the quiet hold shortened to 8 cycles (a development
copy of the bench before revision a8c6917, schematic), aimed a hold at
+5 ps and a ramp from +13.7 ps. The bench deck read +9.93 ps in the hold,
and the ramp started at +19.3 ps, past the trip, so lol_hit read 1 from the
first collection of the ramp and the bracket was lost.

The line table drives element 1 from a pair of inverters, while the bench
deck drives it from refbuf's element stages, and it reads p16 against ref.
At tt its errors lie 4.1 to 7.8 ps below the bench deck's, more at the low
end of vtune (monitor bench at tt, revision a8c6917):

=========  ============================  ============================
Reference  Near the slow-side trip       Near the fast-side trip
=========  ============================  ============================
1.8 GHz    +7.80 ps at 0.158 V, band 6   +5.41 ps at 0.286 V
2.0 GHz    +6.03 ps at 0.164 V, band 4   +4.13 ps at 0.278 V
2.1 GHz    +7.00 ps at 0.150 V, band 3   +4.01 ps at 0.255 V
=========  ============================  ============================

Fix
---

The bench now runs one short transient of its own deck for each frequency,
with vtune held for three cycles at the table's vtune of each expected trip.
The median error of the settled edges in each hold, less the table's,
gives an offset, and the map is moved by the offset interpolated between
the two points (``damtap.monitor.corrected_map``). A mismatch seed gets one
such hold of its own, since its line is slower or faster than the nominal
one. A ramp that still starts past its trip, or ends before it, is run again
up to twice, centred by the errors that it measured.

The three-step measure of the same deck at one vtune (tt, band 4, 0.222 V,
eight cycles) also shows how the error depends on the time step: +4.29 ps
with a 1 ps limit, +4.58 ps with 2 ps and +4.98 ps with 3 ps (the first at
a relative tolerance of 1e-3, as the others). The bench runs at 2 ps. The
trip is read against the error of the same waves, and how far the 2 ps
step moves the trip itself was not run.
