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

Attempt 2: averaging ring of ideal resistors
---------------------------------------------

The ring ties each phase to its two neighbours in phase order (p1 to p16,
n1 to n16 and back to p1) through ideal resistors, which carry no mismatch
in this kit. Where the edges of neighbouring phases overlap, each node is
pulled toward the mean of its neighbours, so the time error of one phase is
shared out over the phases around it. Because n_k is the complement of p_k,
16 consecutive nodes of the ring are high and 16 low at any time, and the
two resistors across the boundary carry current all the time.

We swept the ring at two places on seeds 1 to 6 at tt, with every transistor
instance under mismatch (phase buffers included): on the line taps, where
the edges are slow and overlap, and on the tap buffer outputs of the phase
path, the phase buffer inputs, where the edges are sharp. The sweep
(``benches/spacing_sweep.py`` on a copy patched with
``benches/attempts/phase_ring_places.patch``, revision 2cd0fe5, schematic)
runs the mismatch deck of the line bench at a held band 4 and a vtune set by
one step of the nominal deck's gain from 238.0 mV, so the nominal n16 error
of the ring runs is +0.6 to +5.7 ps, against -0.35 ps at the flip. It reads
the 32 spacings in the second cycle of a ring run, since the ring settles
over about two periods, and in the first cycle without the ring, which
agreed with the next five cycles within 0.01 ps. The same six
seeds carry the same offsets in every column, so the columns compare
directly. Supply current, transition times (20 to 80 %) and the delay of
ph31 behind cn16 come from the nominal deck.

====================================== ======= ======= ======= ======= ======= =======
Figure                                 no ring taps    taps    taps    buffers buffers
                                               9k      4.5k    2k      4.5k    1.5k
====================================== ======= ======= ======= ======= ======= =======
vtune held (mV)                        238.0   180.6   148.3   110.3   238.1   238.2
supply current of the deck (uA)        621.3   667.8   707.5   786.6   744.0   868.4
tap rise, p8 (ps)                      16.09   21.52   25.92   35.10   16.10   16.10
phase buffer input rise, tpp8 (ps)     3.80    3.95    4.02    4.08    28.01   46.21
ph31 behind cn16 (ps)                  8.081   8.107   8.104   8.118   9.504   13.364
mean sigma of the inner pairs (ps)     1.493   1.467   1.507   1.575   1.615   1.825
largest sigma of an inner pair (ps)    2.647   2.594   2.597   2.878   2.767   3.139
====================================== ======= ======= ======= ======= ======= =======

At 2k one seed (seed 6) had not settled in the second cycle (its spacings
add up to 492.9 ps), so that column counts seeds 1 to 5, against 1.527 and
2.854 ps for the same five seeds without the ring.

No ring lowered the inner sigma by more than the spread of a six-seed
estimate. On the taps each node carries the varactors, about 6 fF by the
delay that a series resistor adds in Attempt 3, so even at 4.5k the ring's
time constant (about 27 ps) is longer than the tap edge, and the ring mostly
acts on the delay. It speeds the line by about 29 ps over 16
elements at 4.5k (the balance moves from 238 to about 148 mV) and slows
every tap edge, from 16.1 ps to 21.5, 25.9 and 35.1 ps at 9k, 4.5k and 2k.
Every gate that reads a tap (the next element's strong inverters and the
tap buffers) then turns its own offset into more time error, which undoes
what the ring averages. At 2k the sigma rises. On the tap buffer outputs
the edges are 3.8 ps against 15.6 ps between phases, so neighbours hardly
overlap. The ring turns each node into a ramp of 28 ps at 4.5k and 46 ps at
1.5k, and the phase buffer that reads it adds more error than the ring
removes, 1.615 and 1.825 ps against 1.493 ps. A sharpening stage between
that ring and the phase buffer would read the same ramp, so it was not
built. The ring on the taps was chosen for the 30-seed run, at 9k, the
value with the lowest sigma and the least current.

The supply current rises by 46.5 uA at 9k and 86 uA at 4.5k on the taps,
and by 123 uA at 4.5k on the buffer outputs (33, 60 and 86 uW at 0.7 V),
less than the 2 vdd^2/R that two resistors across the whole supply would
draw. We did not run down where the difference goes. Against the power
budget of the architecture (0.84 mW, under the 1.2 mW limit) the ring on
the taps at 9k would cost 33 uW. The ring on the taps feeds both the phase
path and the control path, so ph31 keeps its place against cn16 within
0.04 ps. On the buffer outputs it adds 1.4 ps at 4.5k and 5.3 ps at 1.5k of
delay to every phase that the detector, which reads the control buffers,
does not see.

Every figure here is from tt. The ring's pull and the tap edge both move
with the element delay, with vtune and with the corner, so the gain of the
ring at ss and ff is not known. The ring also moves the line's delay, which
the line bench would have to cover in every band, and that was not run.

The 30-seed run of the ring on the taps at 9k (``make attempt
ATTEMPT=phase_ring BENCH=line_mismatch CORNER=tt``, the patch
``benches/attempts/phase_ring.patch`` on revision 2cd0fe5, schematic)
gave these figures. Next to them stand the line without the ring in the
CI run of revision 3c97264, with the same seeds and the same offsets, since
the ring adds no transistor, and for the two figures that the pending list
does not keep, the run of revision ba0dbf3 (earlier draws, this note's
first table).

====================================== =============== ===============
Figure at tt, 30 seeds                 no ring         ring on the
                                                       taps, 9k
====================================== =============== ===============
band picked by the bench               4               5
worst pair, abs(mean) + 3 sigma (ps)   19.33 (p16-n1)  16.43 (p16-n1)
sigma of the wrap p16-n1 (ps)          6.01            5.00
wrap n16-p1 (ps)                       5.19 (ba0dbf3)  6.99
worst inner pair (ps)                  6.05            4.82 (p7-p8)
mean sigma of the inner pairs (ps)     1.73 (ba0dbf3)  1.30
====================================== =============== ===============

The inner pairs read better than in the sweep. The two runs do not sit at
the same operating point, though. The ring speeds the line, so the bench
locks it in band 5 where the line without the ring balances in band 4,
and the sweep found no gain from the ring on the same six seeds in band 4.
A short check on seeds 1 to 4 in band 5 (the same sweep, held at 285.8 and
230.7 mV after one gain step, revision 2cd0fe5) gave a mean inner sigma of
1.406 ps without the ring and 1.350 ps with it, and a largest one of 2.295
and 2.495 ps, against 1.543 and 1.468 ps mean for the same four seeds in
band 4. Most of the gain of the 30-seed run therefore comes from the
heavier band, and the ring itself moves the inner pairs by less than the
spread of so few seeds. We did not run 30 seeds without the ring in band 5.

The run took 2780 s and 85 core-minutes on two workers (5098 s of CPU
time), against 63 core-minutes without the ring in the CI run of revision
3c97264. Its spacing run is one period longer, and its seeds took 140
balance probes in all, up to 8 a seed.

Attempt 3: a third of the element delay set by an ideal resistor
------------------------------------------------------------------

A strong device with a 15 mV offset changes its drive by about 3.3 %
(section Why sizing does not help), and the element delay follows the
resistance that charges the tap. If part of that resistance is an ideal
resistor, which carries no mismatch, a device offset moves a smaller share
of the delay. Each strong inverter of the element now drives its output
through a 1.3 kOhm resistor (scaled by res_scale), and its two devices grow
from 7 to 14 fins so that the element keeps its delay. The weak
cross-coupled pair, the varactors and the next element stay on the output
node. The four element stages of refbuf use the same cell, so they change
as well.

The resistor was sized on the nominal deck at tt, held at 238.0 mV in
band 4 (``benches/spacing_sweep.py``, schematic). With 14 fins, 300, 600 and
900 Ohm put n16 68.0, 48.5 and 27.8 ps ahead of ref, so each 300 Ohm adds
about 1.3 ps an element, and 1.3 kOhm, about a third of the element delay,
balances the line at 242.7 mV against 238.0 mV before. A second point, 21
fins with 1.9 kOhm, left the line 24.4 ps slow even at 400 mV and was
dropped. On seeds 1 to 6 (same sweep, the patched cell with 1.3 kOhm,
revision 2cd0fe5):

====================================== ========= ============
Figure                                 element   element with
                                                 resistor
====================================== ========= ============
vtune held (mV)                        238.0     242.7
supply current of the deck (uA)        621.3     726.9
tap rise, p8 (ps)                      16.09     19.15
ph31 behind cn16 (ps)                  8.081     8.075
mean sigma of the inner pairs (ps)     1.493     1.240
largest sigma of an inner pair (ps)    2.647     2.088
====================================== ========= ============

The tap edge is slower, 19.2 ps against 16.1 ps, probably because the
doubled gates load the previous tap. Every gate that reads a tap then turns its
offset into a little more time error, which takes back part of what the
resistor gains. The supply current of the deck rises by 105.6 uA (74 uW at
0.7 V), which we did not split by block.

The 30-seed run (``make attempt ATTEMPT=element_resistor BENCH=line_mismatch
CORNER=tt``, the patch ``benches/attempts/element_resistor.patch`` on
revision b809cde, schematic) locked the line in band 4, as before, at a
nominal balance of 244.8 mV. It gave these figures, next to the line
without the resistor in the CI run of revision 3c97264 (same seeds and
offsets, since the resistor adds no transistor) and, for the three figures
that the pending list does not keep, the run of revision ba0dbf3 (earlier
draws, this note's first table):

====================================== =============== ===============
Figure at tt, 30 seeds                 element         element with
                                                       resistor
====================================== =============== ===============
band picked by the bench               4               4
worst pair, abs(mean) + 3 sigma (ps)   19.33 (p16-n1)  17.04 (p16-n1)
sigma of the wrap p16-n1 (ps)          6.01            5.33
wrap n16-p1 (ps)                       5.19 (ba0dbf3)  6.55
worst inner pair (ps)                  6.05            4.89 (n1-n2)
mean sigma of the inner pairs (ps)     1.73 (ba0dbf3)  1.25
sigma of the balance error (ps)        1.25 (ba0dbf3)  1.22
====================================== =============== ===============

The mean inner sigma of 1.25 ps fits the six-seed sweep, which put the
resistor at 1.240 against 1.493 ps on the same seeds, about a sixth lower,
and the worst inner pair falls from 6.05 to 4.89 ps. Only one inner pair
(n11-n12, 2.75 ps) meets 3 ps, so the row stays missed at tt, by the wrap
as before and by every other inner pair. The run took 2300 s and 72
core-minutes on two workers (4338 s of CPU time).

The delay gain of the nominal deck falls from about 285 ps/V (its first
two probes without the resistor, 223.8 and 239.6 mV in band 4, line
mismatch bench on revision da8988b) to 202 ps/V (the bench's own figure),
so each band is likely to span less delay over its vtune range. The line
bench, which checks that 1.8 to 2.1 GHz stay covered with 10 % of overlap
at every corner, was not run on this attempt. At ss and ff the resistor
moves by 15 % against the devices (res_scale), so the spread of the
element delay over corners changes as well, and only tt was run.
