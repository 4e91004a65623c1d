Lock at mid-vtune leaves too little room for heating
====================================================

The model bench at tt settles fast mode in band 6 at 2.0 GHz with vtune at
0.345 V, near the middle of the supply. Held in fast mode through a ramp
from 27 to 107 °C over a million logic cycles (2 ms), the loop tracks within
-0.41 to +0.07 ps up to about 90 °C, then vtune reaches the rail and the
error grows to 4.35 ps at 107 °C (model, tables from the model bench at tt).

The cause is the shape of the tuning curve, not the loop. At 27 °C band 6
gives d16 of 327, 281, 248, 233 and 232 ps at 0.1, 0.3, 0.5, 0.7 and 0.9 of
vdd, so from the lock point the line can only get 6.5 % faster, and almost
none of that above 0.7 of vdd. Heating to 125 °C slows the line by 13 % at
fixed vtune (248 to 281 ps at 0.35 V), so an 80 °C rise needs about 10 %.
Cooling has plenty of room, since the low end of vtune tunes steeply.

A centre window in vtune (the duty window 1/8 to 7/8 of vdd that the
re-centring uses) therefore does not give drift room on both sides. The
lock point has to sit where the line can still get faster by the heating
drift plus margin, which for these curves is below about 0.3 of vdd, or the
varactors must tune more evenly over vtune. Neither is changed here. The
drift rows stay open until the band choice or the line is reworked, and the
model bench shows whether a change holds.
