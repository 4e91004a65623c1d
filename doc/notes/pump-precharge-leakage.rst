Precharge switches refilled the reservoirs in fine mode
=======================================================

The first leakage sweep at the fast-hot crossing (ff devices, 125 °C,
0.665 V) put 14 to 22 uV/ns of drift on vtune between 0.3 and 0.6 of vdd.
Nearly all of it came through the reservoirs. After a share a reservoir sits
at vtune, and its precharge switch then has the full rail difference across
it with zero gate drive: the 3-fin up PMOS pushed 21 to 26 nA into cup and the
2-fin dnx NMOS pulled 8 to 9 nA out of cdn. The next share hands whatever
the reservoir gathered to vtune, so in fine mode this is leakage onto vtune.
The direct paths were small in comparison: the 17 delay elements' varactors
0.4 to 0.6 nA (mostly gate tunnelling, with the sign set by vtune), the
preset switch and the share switches' junctions well under 0.1 nA
(leakage sweep with and without the line, ff at 125 °C and 0.665 V, cint
0.9 pF, schematic).

A longer channel or a plain stack helped little. A 40 nm device leaked 2.3
times less than a 20 nm one of the same fins, and two 20 nm devices in
series with the middle floating about 2.2 times less (single-device
operating points, ff at 125 °C). A reverse gate bias of 0.2 V cut the same
current by about 300 times.

Each precharge switch is now two devices in series, and while the switch is
off a 1-fin guard holds the node between them at the far rail (vss for the
up side, vdd for the down side). The device at the reservoir then sees its
gate beyond its source by vdd - vtune (up) or vtune (down). Over the same
sweep the net current onto vtune and the reservoirs fell from 19.2 to
0.42 nA at 0.2 V and from 11.7 to -0.66 nA at 0.4 V, and the reservoir
refill to under 0.05 nA. What is left is the varactors. With cint at
1.35 pF the drift is 0.34 to -0.55 uV/ns (leakage sweep, ff at 125 °C and
0.665 V, schematic).

The price is paid by a reservoir just refreshed. With cup at vdd and the
middle node at vss, the device at cup has zero gate drive and the whole
supply across it, so a refreshed cup loses charge until its share: 7.4 % of
its deliverable charge in a reference cycle at 0.6 of vdd, against 3.7 %
with the single device (same sweep). The device at each reservoir is
therefore the smaller one of the pair (4 of 8+4 fins up, 3 of 6+3 down),
which keeps the stack resistance within 12 % of the old single device.
