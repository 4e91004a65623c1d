Model steps off by a fifth at a knot of the line table
======================================================

With the band chosen by re-centring, the settling run at tt locks in band 6
at 343 mV (0.49 of vdd). The 10 ps steps of the loop bench there settled in
16.40 ns (period +20 ps) and 18.01 ns (period -20 ps). The model, on tables
from the trial described in the note on the model tables, settled in
12.96 and 21.37 ns, 20.9 % fast on one side and 18.7 % slow on the other
(loop bench at tt for the transistor steps, model recomputed on those
records, schematic and model). The agreement row allows 20 %.

The two errors have opposite signs, and the cause is the model's line
table. It holds d16 at five vtunes, 0.07 to 0.63 V in steps of 0.14 V, and
the model interpolates linearly. In band 6 the slopes of the two segments
around the lock point are -233 ps/V below 0.35 V and -107 ps/V above it,
while a smooth curve through the same five points falls by about -177 ps/V
at 343 mV, -217 ps/V at 0.30 V and -124 ps/V at 0.40 V. The longer period
moves vtune down into the steep segment, so the model slews too fast, and
the shorter one moves it up into the flat segment, so it slews too slowly.
At band 4 and 0.32 of vdd, where the lock point sits inside a segment, the
same comparison gave 13.8 %.

Nothing is changed here, since the table and the interpolation belong to
the model. Either a finer vtune grid for the operating band or a smooth
interpolation through the five points (the cubic that the stand-in uses
already follows the transistor line within 0.73 ps) would take the knot
out of the step.
