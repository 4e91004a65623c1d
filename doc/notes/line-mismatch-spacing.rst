Phase spacing under mismatch misses 3 ps
========================================

The line mismatch bench gives every transistor instance of refbuf, the line
with both buffer paths, the detector and the next stages its own threshold
offset (15 mV sigma), balances the line by early_a in each of 30 seeds and
reads the 32 adjacent spacings. The specification allows 3 ps of
abs(mean) + 3 sigma for the worst pair. The bench reads far more, at every
corner (line_mismatch bench, schematic, revision ba0dbf3):

====================================== ======= ======= =======
Figure                                 tt      ss      ff
====================================== ======= ======= =======
worst pair, abs(mean) + 3 sigma (ps)   13.88   14.93   12.78
worst pair's mean (ps)                 +0.52   -0.02   +0.54
worst pair's sigma (ps)                4.45    4.97    4.08
wrap n16-p1 (ps)                       5.19    5.50    5.31
worst inner pair (ps)                  6.55    6.88    6.59
mean sigma of the inner pairs (ps)     1.73    1.75    1.73
sigma of the balance error (ps)        1.25    1.50    1.12
====================================== ======= ======= =======

The worst pair is the wrap p16-n1 at every corner, and every inner pair
misses as well, with a sigma of 1.25 to 2.12 ps at tt (1.21 to 2.21 at ss,
1.32 to 2.06 at ff) against the 1.0 ps that 3 ps at 3 sigma allows. The
design aimed at a true 3 sigma of 1.5 ps from an element sigma near 0.7 ps
(design review, R13 and R23). That estimate counted one strong device an
edge, where the schematic has two on every edge, together with the
varactors and the buffers, and it left out the skew between ref and refx
that refbuf adds.

Cause
-----

Single-device runs at tt show where the spread comes from. The deck of the
bench without mismatch was held at its own balance point (band 4, vtune
237.1 mV), and one device of element 8 at a time was given +15 mV
(``delvtrand`` of 0.015, which acts as 15 mV more gate drive). The table
gives the largest change of one spacing, the root sum of squares of the
changes over all 32 spacings, and the change of the two wraps, all in ps.
For the four weak devices it gives the largest magnitude of the four.
vtune was held, so the n16 error moved as well (last column).

========================== ======= ===== =========== =========== =========
Device of xe8              largest rss   p16-n1 wrap n16-p1 wrap n16 error
========================== ======= ===== =========== =========== =========
spp (7 fins)               0.62    1.05  +0.37       -0.03       +0.03
snn (7 fins)               0.76    1.12  +0.47       -0.02       +0.03
spn (7 fins)               0.61    1.04  -0.03       +0.36       -0.36
snp (7 fins)               0.77    1.13  -0.02       +0.47       -0.46
vp (varactor)              0.32    0.52  -0.12       -0.15       +0.15
vn (varactor)              0.32    0.53  -0.15       -0.11       +0.12
b2p (band varactor, on)    0.13    0.27  -0.08       -0.10       +0.10
b2n (band varactor, on)    0.12    0.26  -0.10       -0.07       +0.08
wpp, wnp, wpn, wnn (1 fin) 0.07    0.14  0.04        0.04        0.04
b0p, b1p (band 4, off)     0       0     0           0           0
========================== ======= ===== =========== =========== =========

Two things follow. First, a rising p tap is made by the strong pull-up of
its own side (spp) and the strong pull-down of the other side (snn), and a
rising n tap by spn and snp, so the edge launched by ref and the edge
launched by refx cross the line on two disjoint sets of devices. Each of
the 32 strong devices on a set moves the end of its own edge by about
0.4 ps and the other edge hardly at all. The detector holds n16 against
ref, so whatever the p edge gains or loses over the whole line lands in
the p16-n1 wrap. With 32 devices of about 0.37 to 0.47 ps on each side,
the line's strong devices alone give that wrap a sigma near
0.42 x sqrt(64) = 3.4 ps, about 10 ps at 3 sigma.

Second, an offset on one device moves the edge at its element by 0.6 to
0.8 ps, and the error alternates and decays by about 0.6 an element behind
it (the same decay as the line input's, design note on the element stages
ahead of the line). Spread over the pairs, the root sums of squares of the
4 strong devices, 2 varactors and 2 band varactors of every element give
an inner spacing a sigma near 1.6 ps before the tap and phase buffers add
their own.

The buffers add more than expected. The same runs on the phase path of p8
moved phase 7 by 0.56 ps for the first pull-down of its tap buffer (nn1 of
xtpp8, the device that makes the rising phase) and 0.18 ps for its second
pull-up (np2), against 0.10 and 0.03 ps for the other two. In the phase
buffer the devices that make the rising phase moved it by 0.19 (nn1) and
0.13 ps (np2), the other two by 0.02 and 0.03 ps. The tap edge is slow,
because the varactors load it, so a threshold shift in the first gate
that reads it is a time shift of the edge. Each of these moves one phase
alone, by about 0.64 ps at one sigma for the eight devices together, so
it adds about 0.9 ps of sigma to the two spacings beside it, with opposite
signs, and does not travel down the line.

The seeds of the tt run fit this picture. Over the 30 seeds the p16-n1
wrap error was fitted by least squares to three terms: the skew of refx
against ref at the line input, read from each seed's spacing run (sigma
2.29 ps), the sum over the strong devices of elements 1 to 16 of each
device's offset in units of 15 mV times its change of the wrap after the
balance (sigma 2.91 ps), and the seed's balance error (sigma 1.25 ps). The
change after the balance is the table's wrap change plus its n16 error
change, which the balance turns into a wrap change when it moves vtune
(+0.40, +0.50, -0.39 and -0.48 ps for spp, snn, spn and snp). The fit gives
1.42, 0.70 and -0.93 for the three terms and explains 67 % of the
variance, leaving 2.5 ps of sigma for the devices it leaves out (the tap
and phase buffers of p16 and n1, element 17, the weak devices and the
varactors). The skew of
refbuf alone explains 38 %. Its four element stages carry the two edges on
disjoint devices just as the line does, and its inverter chains on the ref
and refx sides are separate devices as well.

Why sizing does not help
------------------------

The offset is 15 mV on every instance whatever its size, so a wider device
is no better matched here, and splitting one is ruled out. Only the share
of the delay that one device's current sets can be changed. A 7-fin
nmos_lvt at 0.7 V of gate changes its current by 3.33 % for 15 mV at 40 nm
and 3.30 % at 20 nm, 11.6 % against 9.9 % at 0.45 V (one-device probe, TT
models), so the length of the strong devices buys at most about 10 %.
Stronger weak inverters would put a second pair of devices on each edge,
but still only devices of that edge's own set, so the p16-n1 wrap keeps
its square-root growth with the number of elements. Against a sigma of
4.45 ps on the wrap and 1.25 to 2.12 ps on the inner pairs at tt, where the
limit needs 1.0 ps, we know of no change of sizes of the elements or
buffers that could close the gap, so no circuit attempt was run in this
revision.

What would close it is a change of the architecture, for example a line
whose two edges share their devices, or a second control, driven by
early_b on p16, that sets the skew of refx against ref. A trim would do it
too, but the specification rules one out.
