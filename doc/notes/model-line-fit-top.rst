The model's line turns back at the top of vtune
===============================================

The model reads the line from a cubic in vtune fitted to each band of the
five-point line table (0.1 to 0.9 of vdd). At tt the line is nearly flat
above 0.5 V, and the cubic there turns back up. In the review runs' tables
at tt (model, tables measured by the review runs' driver), the detector
path of band 7 measured 247.46 ps at 0.49 V and 246.51 ps at 0.63 V, while
the fit falls to 244.84 ps at 0.57 V and rises again to 246.14 ps at
0.62 V. Every band has
the same shape, with its least delay near 0.57 V, about 1.5 ps under the
measured points on either side.

We met it when the reference was set for a lock point at 0.6 V (band 7,
2.0369 GHz). The fitted line reaches that delay a second time at about
0.52 V, and the loop coming up from the preset level locked there, at 0.514
to 0.525 V. Above 0.57 V the fitted line gets slower as vtune rises, so no
lock point can lie there in the model.

The line through the measured points is monotone and a monotone cubic
(``damtap.pump.pchip``) follows it without the turn. ``damtap.review.monotone_line``
rebuilds the corner's layer of the model's tables that way, and the review
runs' driver runs the lock point runs on both lines. On the monotone line the
run with no skew locked at 0.599 V. The model bench still uses the cubic, so
its figures near the top of vtune (the heating ramps that run vtune up to
the rail) rest on a line that is up to 1.5 ps fast there and turns the wrong
way. Using the monotone cubic in ``damtap.tables.smooth_line`` would remove
this, and has not been done here.
