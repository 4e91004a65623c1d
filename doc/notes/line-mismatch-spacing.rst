Phase spacing under mismatch misses 3 ps
========================================

The line mismatch bench gives every transistor instance of refbuf, the line
with both buffer paths, the detector and the next stages its own threshold
offset (15 mV sigma), balances the line by early_a in each of 30 seeds and
reads the 32 adjacent spacings. The specification allows 3 ps of
abs(mean) + 3 sigma for the worst pair. The bench reads far more, at every
corner (line_mismatch bench, schematic, revision ba0dbf3, with the
offsets drawn in netlist order). With each offset drawn by instance path,
the CI run of revision 3c97264 read 19.33, 19.70 and 17.74 ps, and the
doubled-wire run (0.30 fF on every net, revision da8988b) 19.93, 21.50 and
18.77 ps, always at the wrap p16-n1:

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
buffers that could close the gap, so no circuit attempt was run in that
revision. The three attempts below came later.

What would close it is a change of the architecture, for example a line
whose two edges share their devices, or a second control, driven by
early_b on p16, that sets the skew of refx against ref. A trim would do it
too, but the specification rules one out.

Attempt 1: a skew control held at each seed's balance
------------------------------------------------------

The wrap p16-n1 carries whatever the ref-launched edge gains or loses
against the refx-launched edge, because the detector only holds n16 against
ref. This attempt adds a second control that moves the refx edge against the
ref edge until early_b (p16 sampled by refx_rb) flips as well. Its closed
loop is not built. The bench holds each seed at the vtune and code where
both decisions flip, which is the best that such a loop could do, and reads
the spacings there. The attempt is kept as a patch
(``benches/attempts/skew_legs.patch``) and is not a product change.

**What was built.** ``refbuf_skew`` is a copy of refbuf with two words of
six bits, skr for the ref edge and skx for the refx edge, of which the logic
would set one at a time. A bit of skr switches a PMOS leg beside the outp
pull-up and an NMOS leg beside the outn pull-down of the same stage, so both
devices of the ref edge get the same help, and a bit of skx switches the
mirror pair for the refx edge. A leg is an input device (1 fin, 20 nm, on
the stage's own input) over a switch (1 fin, 960 nm) whose gate sits at a
rail, so no bias point moves with the corner. Bit 0 has one leg in element
stage 1, and bit k has 2^(k-1) legs in each of stages 1 and 2. Stages 3 and
4 carry no legs. The bench counts one code from 0 to 126: above 63 the code
less 63 goes to skx, below it 63 less the code goes to skr, so a higher code
moves the refx edge earlier. The nominal run confirmed the sign: from code
63 to 67 at tt, x (n16 against ref) moved by -0.679 ps a code and y (p16
against refx) by +0.728 ps a code.

Each seed is searched in both controls at once. Every probe reads both
errors, x at the second ref edge and y at the second refx edge, since the
first p16 edge leaves a line that starts from zero and read y - x 0.52 ps
away from the next cycle's in the nominal deck at tt. vtune moves x and y
together, and the code moves them apart, so y - x depends on the code alone.
The next probe takes its targets for x and y from the bracket search of the
single-control bench, picks the code whose y - x lies nearest the
difference of the targets (measured at probed codes, and stepped by the
nominal sensitivity beyond them), and sets vtune to aim x at that code. x
is bracketed within 0.5 ps. Since early_b gives only a side, y is bracketed
once no code can land a quarter of the resolution inside its bracket, and
the seed is held at the code nearest the middle of that bracket. A seed whose
flip lies beyond the codes would be held at the end code and flagged. The
nominal deck gives the start point and the 2x2 sensitivity: early_a is
balanced at code 63, and one more probe at code 67 gives the code's effect.

**Sizing.** The first sizing used one complementary five-bit word with
1-fin, 20 nm devices in both leg positions and both stages. It moved y - x
by 3.2 ps a code at the middle and by 75 ps from code 16 to code 0 (skew
sweep, tt), far coarser than the 3 ps row can take. The signed words with a
480 nm switch moved it by 1.28 ps a code at the middle, and a 960 nm switch,
with half the DC current, by 1.32 ps. This suggests that the charge on the
node between the two devices of a leg sets its step rather than its
current, so a longer switch did not make the step finer. No other leg was
tried.

**Code sweep without mismatch.** The deck of the bench without mismatch was
balanced by early_a at code 63 and run for one cycle at each code in the
table at that vtune (``python benches/line_mismatch.py --sweep`` through a
local sign-off configuration with the five corners, schematic, the patch on
revision da8988b). The range is the change of y - x from code 63 to each end.
With x held by vtune, the p16-n1 wrap moves by as much as y - x, with the
opposite sign.
Elements 1 and 2 against the rest is the largest magnitude, over both edges,
of each one's delay less the mean of elements 3 to 16.

=================== ============ ============ ============ ============ ============
Figure              tt           ss           ff           ss_cold      ff_hot
=================== ============ ============ ============ ============ ============
band, vtune (mV)    4, 238.4     0, 219.1     7, 259.6     4, 224.7     2, 198.0
range to code 0     -51.0        -58.2        -49.9        -48.2        -55.3
range to code 126   +48.0        +52.0        +50.0        +45.9        +49.8
ps a code, middle   1.32         1.50         1.35         1.16         1.56
ps a code, 0 to 62  0.80         0.92         0.78         0.76         0.87
ps a code, 64-126   0.75         0.81         0.78         0.72         0.78
elements 1, 2 at 0  0.30         0.48         0.33         0.71         0.55
same at 63          0.47         1.06         0.07         0.53         0.59
same at 126         0.49         0.85         0.74         0.16         1.74
=================== ============ ============ ============ ============ ============

The range covers at least 45.9 ps each way at every corner, more than twice
the 18 ps that a wrap sigma of 6 ps asks for at 3 sigma. The step is coarse, though:
1.16 to 1.56 ps a code at the middle, so a held code can leave the wrap up
to one step from the flip of early_b. Element 1 no longer sees a tap-like
edge either: without mismatch it lies 1.06 ps from the rest at ss at code
63, against the 0.3 ps that the element stages ahead of the line were sized
for. We take this to be the load of the legs that are off (the drains of 62
or 64 fins of 20 nm input devices on every output of stages 1 and 2), but
refbuf without legs was not swept in this deck, so the two were not
compared in one bench.

**The recorded run.** ``make attempt ATTEMPT=skew_legs BENCH=line_mismatch
CORNER=tt`` applies the patch to a copy of revision da8988b and runs the line
mismatch bench at tt: 30 seeds (1 to 30) of 15 mV, 1392 devices, two workers,
schematic. The row is missed, and the bench printed:

========================================= ===========================
Figure                                    tt, held at each balance
========================================= ===========================
worst pair, abs(mean) + 3 sigma (ps)      8.49 (n16-p1)
wrap n16-p1: figure, mean, sigma (ps)     8.49, +0.40, 2.70
wrap p16-n1: figure, mean, sigma (ps)     7.64, +0.66, 2.33
worst inner pair (ps)                     6.01 (p7-p8)
mean sigma of the inner pairs (ps)        1.61
held codes (nominal 63)                   54 to 74
least margin to code 0 and to code 126    54 and 52 codes
seeds held at an end code                 0
largest y residual at the held code (ps)  0.72
sigma of the flips of x and y (ps)        1.10 and 0.98
probes a seed, most and total             7 and 158
wall time and CPU time (s)                4160 and 7639
========================================= ===========================

Against the CI run of revision 3c97264 without the control (19.33 ps, wrap
p16-n1 sigma 6.01 ps, worst inner pair 6.05 ps), the p16-n1 wrap falls to
7.64 ps and its sigma to 2.33 ps, but the other wrap and the inner pairs do
not move, and n16-p1 is now the worst pair. With both edges of the wrap
pinned to the two reference edges, what is left in each wrap should be
element 1 of its edge, the buffers of the taps beside it, the legs' own
mismatch and the offset of each flip-flop of the detector (the flips of x
and y spread by 1.10 and 0.98 ps over the seeds). These terms were not
separated in this run. The inner pairs keep the spread of the
line's own devices, which no control at the line input reaches. The row
stays missed by far: even a perfect wrap would leave 6.01 ps on the inner
pairs against 3 ps.

The search took 3 to 7 probes a seed, so the joint balance cost about what
the single-control search did, but each probe runs half a period longer to
read early_b at the second refx edge. The bench took 127 core-minutes,
against about 63 for the CI run of revision 3c97264. The patch was not run
at ss or ff.

**What the closed loop would still need.** The figures above hold each
seed at its own balance, so they are the best that a second loop could give
with these legs. Building that loop needs more than the legs:

- A counter in dll_ctrl that steps the code only on words where pd_a and
  pd_b disagree, and never on early_b alone. A drift of the line moves both
  decisions the same way and must reach vtune only, never the code.
- The counter held through acquisition (band walk and fast mode), so that it
  cannot fight vtune while the line is far from lock, and a preset code that
  it starts from after reset.
- A rail flag in STATUS for a code held at 0 or 126 while the words still
  push past it.
- A skew state in the loop model, with the code's steps measured at each
  corner, because every step moves x as well: 0.68 ps a code at tt, which
  the vtune loop must take back. A code that dithers between two values
  would add about that much to the ripple in lock, against the 1.0 ps of the
  ripple row, so the counter must step rarely, for example after a long run
  of disagreeing words.
- A finer step, or an argument that one step is enough, since the step of
  these legs (1.16 to 1.56 ps of the wrap) is a large share of the 3 ps row.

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

Where the attempts leave the row
--------------------------------

All three attempts ran at tt only, on 30 seeds, each as a patch on a copy
of the tree (``make attempt``), and none comes near 3 ps:

==================================== ========== ============ ============
Attempt at tt                        worst      worst inner  mean inner
                                     pair (ps)  pair (ps)    sigma (ps)
==================================== ========== ============ ============
none (CI run of revision 3c97264)    19.33      6.05         not printed
1, skew control held at balance      8.49       6.01         not printed
2, averaging ring on the taps        16.43      4.82         1.30
3, series resistor in each element   17.04      4.89         1.25
==================================== ========== ============ ============

Attempt 1 takes the wrap from 19.33 to 7.64 ps and leaves the inner pairs
as they were. Attempts 2 and 3 take about a sixth off the inner sigma, at
33 and 74 uW, and leave the wrap. Even the three together could not reach
the 1.0 ps of inner sigma that 3 ps at 3 sigma asks for, since the best of
them leaves 1.25 ps of mean inner sigma, and the worst inner pair reads
about 4.8 ps. The row stays in ``signoff/pending`` with the best figure,
8.49 ps at tt from attempt 1, and the design's own figures from the CI run.
None of the three is in the design. The skew control would need its closed
loop first (attempt 1's list), and the other two cost power and delay gain
for a gain that does not change the verdict.


Ten seeds in the sign-off run
-----------------------------

The sign-off run now gives the bench the first ten of its thirty seeds, the
same ten that the monitor bench runs, with four runs at once, because the
thirty seeds ran one pair after another and set the wall time of the whole
CI run. ``make mismatch-seeds`` runs all thirty at tt, ss and ff. Its run
on revision d265c46 (schematic, 0.15 fF, three corners side by side beside
other runs) gave the figures of the CI run of revision 3c97264 to the last
digit, as the draws are keyed on seed and instance path:

==================================== ======== ======== ========
Thirty seeds (revision d265c46)      tt       ss       ff
==================================== ======== ======== ========
worst pair, wrap p16-n1 (ps)         19.33    19.70    17.74
wrap n16-p1 (ps)                     7.67     8.19     7.19
worst inner pair (ps)                6.05     6.20     5.82
mean sigma of the inner pairs (ps)   1.60     1.62     1.57
core-minutes                         121      133      126
==================================== ======== ======== ========

The first ten seeds alone read 14.41 ps at tt, with the wrap n16-p1 at
7.82 ps, the worst inner pair at 7.80 ps and a mean inner sigma of 1.53 ps
(revision 8c50319, 864 s and 38 core-minutes on four workers beside other
runs). Ten seeds give a rougher estimate of the spread than thirty, so the
sign-off figure moves by a few ps against the thirty-seed one, and the row
misses by far either way.
