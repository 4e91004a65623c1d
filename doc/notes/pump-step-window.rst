No sizing holds the step over 0.3 to 0.7 of vdd
===============================================

The step table was first taken over 0.3 to 0.7 of vdd. The line's d16 gain
falls from about 0.3 ps/mV at 0.3 of vdd to under 0.02 ps/mV at 0.7 of vdd in
every band (centre line tables at tt, ss, ff and the fast-hot crossing), and
the up step in vtune falls with vdd - vtune as well. With cint at 1.0 pF the
largest step was 0.384 ps (ss, band 3, up event at 0.3 of vdd) and the
smallest 0.059 ps (ff, band 0, up event at 0.6 of vdd), a ratio of 6.5, even
with the window cut to 0.3 to 0.6 of vdd (step sweep and centre line table,
ss and ff, schematic). The limits 0.08 and 0.35 ps allow a ratio of 4.4, so
changing cint or the reservoirs can only trade one end for the other. Unequal
reservoirs do not help either, because both ends are up events, and they
would move the fast-mode balance of y away from vtune/vdd.

The window is now 0.3 to 0.55 of vdd. Over it the ratio is 3.1 to 3.3 at
each corner, and each band's d16 still spans about two band steps or more
(37 ps in band 4 at ff against band steps of 12 to 18 ps, 43 ps in band 3
at ss against 16 to 19 ps), so re-centring can bring the
lock point inside. cint first went to 1.2 pF, which held tt, ss and ff
(0.094 to 0.320 ps) but gave 0.372 ps at the fast-hot crossing, whose line
is steepest at the low end. At 1.35 pF every step of the four lies within
0.083 ps (tt) and 0.331 ps (fast-hot crossing), about 5 % inside each limit
(step sweeps and centre line tables, schematic). The logic's
centre window for re-centring must match, which with y near vtune/vdd is
DCTH near 0.425 and DELTA near 0.125.
