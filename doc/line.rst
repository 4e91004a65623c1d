Delay line
==========

The line is sixteen pseudo-differential delay elements and two dummies.
Element 1 takes ref and refx, element k gives the true tap p_k and the
complement tap n_k, and element 17 loads element 16 like every other
element and gives d17p and d17n. Element 18 loads element 17 in turn, so
d17n rises one whole element delay after n16 (design note on the monitor's
late window edge). A rising ref reaches p_k after k
element delays and a rising refx reaches n_k after k element delays, so in
lock 16 tau is half a reference period (tau = 15.625 ps at 2.0 GHz).
ref and refx come from four delay elements at the end of the reference
buffer, which run on the line's vtune and band, so element 1 is driven by
the edge of a tap like every other element.

Every tap drives exactly two equal tap buffers, one for the phase path and
one for the control path. The phase path goes on through a phase buffer to
a lane sampler, and phase j is p(j+1) for j below 16 and n(j-15) above. The
control buffers are the ports cp_k, cn_k and cd17n, each loaded by its user
with one standard gate. The control buffer of d17p and both phase paths of
element 17 end in an inverter input inside the line, so element 17 sees the
same load as the rest.

Cells and blocks
----------------

=============== ==================================================================== =======
Cell            Ports                                                                Kind
=============== ==================================================================== =======
delay_element   inp inn outp outn vtune b0 b1 b2 vdd vss                             leaf
tap_buffer      in out vdd vss                                                       leaf
phase_buffer    in phase vdd vss                                                     leaf
sampler_load    clk vdd vss                                                          leaf
delay_line      ref refx vtune b0 b1 b2 p1..p16 n1..n16 d17p d17n vdd vss            SPICE
line            ref refx vtune b0 b1 b2 ph0..ph31 cp1..cp16 cn1..cn16 cd17n vdd vss   SPICE
=============== ==================================================================== =======

Delay element
-------------

A strong inverter from inn drives outp and one from inp drives outn, and
two weak inverters cross-couple the outputs so that they stay complementary
and cross together. Each output carries an NMOS varactor with its gate on
the output and its source and drain on vtune, and three band varactors.
Raising vtune takes the vtune varactor out of inversion for more of the
output swing, so the delay falls.

The band varactors are binary weighted (2, 4 and 8 fins). An inverter in
the element drives their channel side from the band bit: with the bit set
the channel sits at 0 V and the varactor loads the output like the vtune
varactor at its low end, with the bit clear it sits at vdd and adds only its
overlap capacitance. A higher code adds load, so band 0 is the fastest.

=============== ============ ======= ==============================================================
Device          Fins         Length  Reason
=============== ============ ======= ==============================================================
strong n and p  7            40 nm   twice minimum length for flicker noise and matching; band 0 at
                                     the top of vtune reaches 2.1 GHz at ss with margin
weak n and p    1            40 nm   one seventh of the strong drive, enough to hold the outputs
                                     complementary without slowing them much
vtune varactor  15           160 nm  long channel: about fifteen times more capacitance in inversion
                                     than off, so little fixed load for the tuning it gives
band varactors  2, 4, 8      140 nm  binary steps, long for the same reason
bit inverters   1            20 nm   static nodes, they only hold the varactor channels
=============== ============ ======= ==============================================================

The tap buffer is two 2-fin inverters, so every tap sees the same input load
as an ``inv`` and the buffer drives one such input and its wire in about
3 ps. The phase buffer has a 2-fin first stage (the same tap load) and a
4-fin second stage for the eight fins of the sampler clock input. The
sampler load is the clocked tail (4 fins) and the two precharge devices (2
fins each) of a StrongARM sampler. With the inputs balanced at rest the
tail and the outputs move together, so their drains share one node.

The varactors stop tuning when the output no longer drives their gate
above threshold over vtune. With LVT devices this happens near 0.45 V, so
the upper part of the vtune window (above about 0.7 of vdd) tunes little
and the delay gain there is close to zero. The loop must take its steps
from the measured gain at each point.

Line bench
----------

The bench drives ref and refx as a 2.0 GHz pair with 12 ps source edges
through two inverter stages (one ``inv``, then three in parallel), loads
every phase with a sampler load and every control tap with an inverter, and
gives every net its wire capacitor. Band bits and vtune are ideal bench
sources. The usable vtune window is 0.1 to 0.9 of vdd, because the pump's
steps grow too small near the rails, and the bench takes five points across
it in every band.

All eight bands run in one transient. In each band the first edge crosses
the whole line with vtune at one end of the window, vtune then steps
through the three inner points, and a last edge crosses with vtune at the
other end. The two end edges give every tap delay exactly. At an inner
point, every element crossing during the hold is scaled between that
element's own delays at the two ends, and the mean of these shares places
every tap delay between its end values. The run starts from 0 V with the
supply ramping up, so it needs no operating point. The table run takes
about 4.5 minutes of one core a corner.

The loop bench runs the same table at its own reference frequency, 1.8 to
2.1 GHz. A fast band at 1.8 GHz crosses the line in less than a half period
and lies idle between edges, where a hold placed anywhere may see no
crossing. The schedule then fails at once and the retry places every hold
just before an edge launch, long enough for that edge to cross six
elements (design note on the line table holds at 1.8 GHz). At 2.0 GHz
the schedule is unchanged.

From d16 (p16 against ref at the line input) at the two ends of the window,
each band covers 1/(2 d16) of reference frequency. The bench prints the
ends of the covered interval that contains 2.0 GHz, the least overlap of
adjacent bands as a share of the narrower band's range, and some
informative figures. It also writes ``line_tuning.csv`` into its run folder,
one line a band and vtune point with the corner, vdd, temperature and wire
load, tau, d16 and the reference 1/(2 d16) at which the band locks there.
The datasheet's tuning curves are drawn from that table, and its printed
figures are the same with or without it.

==================================== ======================================================
Figure                               Meaning
==================================== ======================================================
fref_low_ghz, fref_high_ghz          ends of the covered interval that contains 2.0 GHz
band_overlap_pct                     least overlap of adjacent bands, negative for a gap
tau_band3_mid_ps                     element delay, band 3, vtune at 0.5 of vdd
tau_gain_band3_mid_ps_per_v          element delay gain there
d16_gain_band3_mid_ps_per_v          line delay gain there
band_spread_ratio                    slowest over fastest d16 over all bands and vtune
tuning_least_pct                     least tuning range of a band, as a share of its delay
                                     at mid-vtune
control_buffer_band3_mid_ps          mean control-path buffer delay
bench_seconds                        wall time of the bench
bench_cpu_seconds                    CPU time of the bench and its ngspice runs
==================================== ======================================================

Results of the line bench at the three corners (schematic, wire load
0.15 fF):

==================================== ========= ========= =========
Figure                               tt        ss        ff
==================================== ========= ========= =========
fref_low_ghz                         1.466     1.196     1.684
fref_high_ghz                        3.449     2.550     4.551
band_overlap_pct                     87.8      88.1      87.8
tau_band3_mid_ps                     12.83     16.63     10.51
tau_gain_band3_mid_ps_per_v          -11.2     -13.6     -9.9
d16_gain_band3_mid_ps_per_v          -179      -218      -158
band_spread_ratio                    2.35      2.13      2.70
tuning_least_pct                     37.9      34.6      41.8
control_buffer_band3_mid_ps          9.5       12.7      7.1
bench_seconds                        224       235       272
==================================== ========= ========= =========

The tight ends are band 0 at the top of vtune at ss (2.55 GHz against
2.1) and band 7 at the bottom of vtune at ff (1.68 GHz against 1.8). At
every corner each band tunes by 34 % or more of its delay, and almost all
of that happens below 0.7 of vdd. In band 3 at ss, for example, the
element delay falls by 26, 19 and 9 ps/V over the first three steps of the
grid and by only 1 ps/V between 0.7 and 0.9 of vdd.

vtune load
----------

Only the vtune varactors (one on each output of every element, 34 when the
figures below were measured and 36 since element 18 was added) load vtune. The band varactors have their channels on the bit inverters, so the
band changes the load only through the shape of the output edges. Because
the two outputs of an element are complementary, one varactor of each pair
is near inversion and the other is off at almost every instant, and the
load changes little within a cycle. It changes a great deal with vtune, as
the varactor on the high output leaves inversion.

A charge share sees the load averaged over the line's cycle, so that is
what the bench measures. In a second transient beside the table run
(``damtap.line.measure_vtune_cap``), the line runs at 2.0 GHz with the same
drive and loads, and vtune ramps from -0.05 to 1.05 of vdd over 2 ns in
each band in turn, with 250 ps after every band switch. The charge that
the vtune source delivers repeats every half period (ref and refx launch
mirror-image edges), so its average over one half period, differenced over
the next half period and divided by the change of vtune, is the
cycle-averaged capacitance at the vtune between them. The bench's own wire
capacitor on vtune is taken off. Nine points from 0.1 to 0.9 of vdd are
printed for every band. The loop bench ramps the load of its own band at
its reference frequency, and below 1.83 GHz the ramp reaches further past
the window at the same rate, so that the first and last half periods of
averaging still lie outside it (design note on the vtune capacitance ramp).

The bench ramps bands 0 and 7 only. The band changes the load through the
edge rates alone, so band 0 carries the most and band 7 the least, and the
bands between them scatter by about 1 fF. The settling run measures the
load of its own band.

==================================== ======================================================
Figure                               Meaning
==================================== ======================================================
vtune_cap_ff_min, vtune_cap_ff_max   least and largest vtune load over both bands and the
                                     window
vtune_cap_band_spread_ff             largest difference between band 0 and band 7 at one
                                     vtune
==================================== ======================================================

A run of all eight bands at tt (line bench before the cut to two bands,
schematic, wire load 0.15 fF) showed the load the same in every band to
within 3.5 fF, with band 0 highest and band 7 lowest:

==================================== =====================================================
vtune (V)                            0.07  0.14  0.21  0.28  0.35  0.42  0.49  0.56  0.63
band 0 (fF)                          93.7  88.8  83.7  76.6  64.3  45.6  23.8  13.5  11.7
band 3 (fF)                          92.5  88.4  82.0  74.5  62.9  43.4  23.1  13.3  11.7
band 7 (fF)                          92.7  87.6  81.8  73.1  61.5  42.6  22.3  13.2  11.6
least over bands (fF)                92.5  86.8  81.0  73.1  61.5  42.6  22.3  13.2  11.6
largest over bands (fF)              93.7  89.0  83.7  76.6  64.3  45.6  23.8  13.5  11.7
==================================== =====================================================

So vtune_cap_ff_min is 11.6 fF, vtune_cap_ff_max 93.7 fF and the spread
3.5 fF, and the two-band run gives the same three figures. Against cint
(0.9 pF at tt) the load adds 10 % at the bottom of the window and 1.3 % at
the top. The cold, fast corner has the largest load. At ff (line bench,
eight bands) it ran from 133.5 fF at the bottom to 12.3 fF at the top,
90.1 fF in band 3 at mid-window, with at most 4.9 fF between bands (at
0.44 V), and against cint (0.77 pF at ff) it adds 17 % at the bottom. A
run of the same measurement at ss (not through signoff) gave 68.5 to
70.6 fF at the bottom and 11.3 to 11.4 fF at the top, with at most 2.3 fF
between bands.

The two-band load run simulates 4.9 ns against 11.1 ns for the table run.
At tt the bench took 380 s of CPU time and 283 s of wall time, on a machine
loaded with about ten processes on its eight cores, against 554 s and
352 s with all eight bands.

The loop model takes the table of ``damtap.line.measure_table``: per band
and vtune, tau, d16, the delay from the rising line input to every control
tap and the mean control buffer delay. Edges from refx through the n taps
are the mirror image of edges from ref through the p taps, so the two are
pooled and cn_k equals cp_k in the table.

Spacing under mismatch
----------------------

The line mismatch bench (``benches/line_mismatch.py``) measures the 32
adjacent-phase spacings with a threshold offset on every transistor. Its
deck is refbuf, fed from a 2.0 GHz source with 12 ps edges behind 100 ohm,
the line with both buffer paths, and the detector on cn16 and cp16 clocked
by ref_ra and refx_rb. Every phase drives a sampler load and every other
control tap one inverter. The monitor's three clock buffers in refbuf and
the two logic clocks drive one and three inverters, as the monitor and the
dividers would, and every net of the deck carries its wire capacitor.
vtune and the band bits are ideal bench sources. The band is the one the
logic settles on at the corner, found from the transistor line as the
cycles bench finds it.

The kit has no mismatch models, so ``damtap.mismatch`` writes the deck's
own. It expands the hierarchy into one copy of a subcircuit for every
instance and gives each of the 1258 transistors its own ``delvtrand``,
drawn from a normal distribution of sigma 15 mV with numpy's default
generator and the seed. The seeds are 1 to 30, and the bench prints them
with the sigma. In the BSIM-CMG model a ``delvtrand`` of x acts exactly as
x more gate drive, so 15 mV moves the current as a 15 mV threshold shift
would.

Each seed is balanced by its own detector. A probe holds vtune, runs until
the second ref edge at the line input has been sampled, and reads the error
of n16 against ref and the decision of early_a. The first probe sits at the
balance point of the deck without mismatch, which the bench finds first by
the same search. The second is placed with the delay gain measured on the
probes of that deck, at the flip that the seed's detector skew predicts.
The skew is the delay of cn16 behind n16 less that of ref_ra behind ref, read
from the first probe, and a seed whose skew is larger by x is expected to
flip at an error smaller by x than the deck without mismatch. Later probes
are placed through the errors measured so far. Each one steps on from the
latest probe toward the flip, by a step that doubles while the decisions
stay on one side, a bracket of 1.6 ps or less is halved, and the search ends
when the flip is bracketed within 0.5 ps. The spacing run then holds vtune
where the probes put the middle of that bracket and reads one cycle, from
the first n2 edge to the next. The first refx edge comes a half period after
the first ref edge, when the line has settled from its start, and at tt a
cycle read this way agreed with the next within 3e-5 ps. The cycle does not
start at n1 because a seed's p16-n1 wrap can be shorter than the sixty-fourth
of a period that the reading keeps clear before the cycle's start. Probes and spacing run share a
1 ps step limit, because a 2 ps limit put the error 0.27 ps away. A seed
whose search does not close or whose run fails stops the bench with an
error.

For every pair, wraps p16-n1 and n16-p1 included, the spacing error
against T/32 is averaged over the 30 seeds and its sample standard
deviation taken, and the figure is abs(mean) + 3 sigma of the worst pair.

======================================= ====================================================
Figure                                  Meaning
======================================= ====================================================
spacing_error_3sigma_ps                 worst pair's abs(mean) + 3 sigma (the specification's
                                        row, at most 3 ps)
spacing_worst_pair                      that pair as the index of the first phase of the
                                        pair (0 is p1-p2, 15 is p16-n1, 31 is n16-p1)
spacing_worst_mean_ps, _sigma_ps        mean and sigma of that pair
spacing_wrap_p16_n1_3sigma_ps,          abs(mean) + 3 sigma of the two wraps
spacing_wrap_n16_p1_3sigma_ps
spacing_inner_3sigma_ps                 worst of the 30 pairs inside the two halves
spacing_sigma_max_ps                    largest sigma of a pair
spacing_sigma_inner_mean_ps             mean sigma of the inner pairs
spacing_mean_max_ps                     largest abs(mean) of a pair
spacing_nominal_error_max_ps            worst spacing error of the deck without mismatch at
                                        its own balance point
balance_error_mean_ps, _sigma_ps        error of n16 against ref where early_a flips, over
                                        the seeds
balance_vtune_mean_mv, _sigma_mv        vtune of the balance point over the seeds
balance_probes_max, _total              probes of the search, the nominal one included
mismatch_sigma_mv, mismatch_seeds,      the offset's sigma, the seeds and the number of
mismatch_devices                        transistors that carry one
======================================= ====================================================

Results of the line mismatch bench (schematic, wire load 0.15 fF, revision
ba0dbf3, 30 seeds at each corner):

==================================== ========= ========= =========
Figure                               tt        ss        ff
==================================== ========= ========= =========
spacing_error_3sigma_ps              13.88     14.93     12.78
spacing_worst_pair                   15        15        15
spacing_worst_mean_ps                0.52      -0.02     0.54
spacing_worst_sigma_ps               4.45      4.97      4.08
spacing_wrap_n16_p1_3sigma_ps        5.19      5.50      5.31
spacing_inner_3sigma_ps              6.55      6.88      6.59
spacing_sigma_inner_mean_ps          1.73      1.75      1.73
spacing_mean_max_ps                  0.76      0.69      0.76
spacing_nominal_error_max_ps         0.46      0.18      0.36
balance_error_mean_ps                0.34      0.79      0.16
balance_error_sigma_ps               1.25      1.50      1.12
balance_vtune_mean_mv                237.1     219.0     259.1
balance_vtune_sigma_mv               10.8      10.0      11.8
band                                 4         0         7
balance_probes_total                 170       180       153
bench_seconds                        2324      2411      2614
bench_cpu_seconds                    4456      4603      4969
==================================== ========= ========= =========

The row fails by far at every corner. The worst pair is the wrap p16-n1,
whose error is set by the skew between ref and refx that refbuf adds and
by the difference between the edge that ref launches and the edge that
refx launches, which cross the line on disjoint devices. Every inner pair
misses as well. The design note on the spacing under mismatch gives the
single-device sensitivities behind this, and the design note on the bench's
cost gives its time against the 25 core-minutes it is allowed.

Stand-in
--------

The settling run replaces the line and its buffers with ``line_standin``
(``damtap.standin``), which has the ports of ``line``. Each element is an
RC stage driven through a smooth comparator from the one before, and its
resistance follows vtune through a cubic fitted to the element delay of the
band that the three band bits select. The bits are read with comparators at
vdd/2 and pick the band's fit inside the delay expressions, so a band change
moves every stage's delay at once. A code without a fit takes the nearest
band that has one. The control buffers are one more stage with the measured
buffer delay, and their outputs are redrawn with a real edge rate. Phase
outputs copy the control outputs, except in the settling run, where nothing
reads them and they hold at vss.

The settling run fits the band it starts in and both neighbours, which are
the bands that the walk and the re-centring can reach within the run. It
measures those three bands with the transistor line at the corner, then
runs every fitted point of every band as its own instance of the stand-in
in one deck, corrects the polynomials by the d16 and buffer errors and
repeats, two corrections in all. The worst remaining d16 error over the
three bands is printed as ``line_fit_error_ps``, and each band's as
``line_fit_error_bandN_ps``. In the settling run at tt (bands 3 to 5) they
were 0.56, 0.67 and 0.63 ps, with 0.09 ps on the buffer delay.

vtune sees a charge-based capacitor with the line's measured load. The load
is a line plus a logistic step in vtune,
C = a + b v + A / (1 + exp((v - v0) / w)), fitted to the capacitance that
the run measures in its own band at the corner, and held at its end values
outside the window. One load serves every band: the bands differ by at most
3.5 fF at tt and 4.9 fF at ff (``vtune_cap_band_spread_ff``), under 1 % of
what vtune carries with cint, and the fit refuses bands that differ by
9 fF or more.
The run
prints the worst fit error as ``vtune_cap_fit_error_ff`` (2.26 fF in band 4
at tt, at the top of the window where the load is smallest).

Under ``uic`` the stand-in's load starts empty and takes its charge from
cint in the first time step. The settling run therefore raises the initial
vtune by the load's charge over cint, so that the run starts where the
line table puts the start error.

The step check in the settling run shows what the load does to a pump
step. The transistor line, with the transistor ``pulse_gen`` and ``pump``
fed by its own control taps, runs three reference periods of up shares and
three of down shares at the run's band, and the same deck runs again with
the stand-in in place of the line, started at the vtune where the
transistor run's shares began. Each step is read 20 ps before the share
switch closes and 100 ps after it opens. The two runs are compared as
shares of the reservoir's swing (the step over vdd - vtune for up, over
vtune for down), which takes out the small difference of vtune between
them. In the settling run at tt (band 4):

================================ ========== ==========
Figure                           line       stand-in
================================ ========== ==========
mean vtune before a share (mV)   208.2      207.9
up step (mV)                     1.274      1.249
down step (mV)                   0.439      0.472
================================ ========== ==========

The worst difference is 7.9 % (down shares), inside the 10 % that the
settling run and the cycles run must agree to. The transistor line's down
steps alternate between 0.456 and 0.425 mV from one half period to the
next, and its up steps between 1.26 and 1.29 mV. The stand-in, whose
outputs do not couple into vtune, shows no such alternation.
