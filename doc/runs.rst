Recorded runs
=============

The README gives the figures of one CI run. This page keeps the runs made
outside CI, by the make targets that the sign-off run does not call, and the
results of earlier CI runs, each with its revision.

The CI runs of revision bd45efa
-------------------------------

``.ci/run`` on revision bd45efa, in a fresh clone with an empty HOME, ended
SIGNOFF OPEN after 9690 s on 8 cores: 30 of 36 rows passed, the three
planted faults were caught (1448 s) and 986 pytest cases passed. The
doubled-wire run of the same revision shared the machine for the first 24
minutes and the last hour, the corner crossings for the last 40 minutes,
an unfinished run of the mismatch benches over all their seeds, at low
priority, for the first two hours, and the development runs of two new
benches at the lowest priority, so its time is not the CI's own. Its
figures are those of the README, and with the doubled-wire run of the same
revision they make the datasheet's tables. Every figure it shares with the
run of revision c237247 below is equal to the last digit, and its flow
bench gave the same figures as the run of revision 47c3fa7. The CI run at
the landing of the same revision took 4397 s.

The CI run of revision c237247
------------------------------

``.ci/run`` on revision c237247, in a fresh clone with an empty HOME, ended
SIGNOFF OPEN after 7186 s on 8 cores: 25 of 36 rows passed, the three
planted faults were caught (842 s) and 962 pytest cases passed. For its
first 48 minutes the doubled-wire run of the same revision shared the
machine, so the sign-off run's 6319 s are not the CI's own time. It was the
first CI run with the monitor bench inside the sign-off run and with the
line mismatch bench on the first ten of its seeds, and its figures and
those of the doubled-wire run of the same revision made the datasheet's
first tables. Every figure it shares with the run of revision 3c97264 below matches to
the last digit, but for the line bench, which stopped in that run, and the
spacing under mismatch, which ran thirty seeds there and ten here. Every
circuit figure is schematic, with 0.15 fF of wire on every net, and a row
marked pending was in ``signoff/pending`` at that revision.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - Lowest reference covered (GHz)
     - ≤ 1.8
     - 1.466
     - 1.196
     - 1.684
     - line bench
   * - Highest reference covered (GHz)
     - ≥ 2.1
     - 3.449
     - 2.550
     - 4.551
     - line bench
   * - Least band overlap (%)
     - ≥ 10
     - 87.8
     - 88.1
     - 87.8
     - line bench
   * - The same three at the slow-cold crossing (ss, -40 °C, 0.665 V) (own rows)
     - ≤ 1.8, ≥ 2.1, ≥ 10
     - 
     - 1.502, 3.216, 87.5
     - 
     - line bench at ss
   * - Worst adjacent spacing under mismatch, \|mean\| + 3σ over the first 10 seeds (ps)
     - ≤ 3
     - 14.41 (pending)
     - 13.66 (pending)
     - 14.04 (pending)
     - line mismatch bench
   * - Reaches and holds lock
     - 1
     - 1
     - 1
     - 1
     - settling run
   * - Ripple in lock over refresh grants of both signs, peak to peak (ps)
     - ≤ 1.0 (stretch 0.5)
     - 0.562
     - 0.592
     - none: too few grants (pending)
     - ripple run of the loop bench
   * - Bandwidth from the 10 ps step (MHz)
     - ≤ 50
     - 17.5
     - 19.8
     - 16.4
     - settling run
   * - Model against the settling run on the step (%)
     - ≤ 20
     - 8.9
     - 10.8
     - 12.9
     - settling run and model
   * - Correct count and sign of pump events
     - 1
     - 1
     - 1
     - 1
     - cycles run
   * - Static error of n16 against ref (ps)
     - ±4
     - -0.05
     - 0.26
     - -0.17
     - cycles run
   * - Worst spacing against T/32, no mismatch (ps)
     - ≤ 1 (own row)
     - 0.08
     - 0.27
     - 0.39
     - cycles run
   * - Monitor window flip-flops' sampling skew against the detector, crossings included (ps)
     - ≤ 0.3 (own row)
     - 0.000
     - 0.000
     - 0.000
     - skew bench
   * - Smallest error that trips the monitor, first 10 seeds and the kept draw (ps)
     - ≥ 10
     - 11.61
     - 10.37
     - 11.70
     - monitor bench
   * - Largest error that does not trip the monitor, first 10 seeds and the kept draw (ps)
     - ≤ 22
     - 21.78
     - 22.82 (pending)
     - 21.41
     - monitor bench
   * - No trip in 64 cycles held at 0 and ±5 ps, 2.0 GHz (own row)
     - 1
     - 1
     - 
     - 
     - monitor bench
   * - Fixed-error runs at -10 and +22 ps agree with the trips (own row)
     - 1
     - 1
     - 1
     - 1
     - monitor bench
   * - Lock time from an 80 ps error (ns)
     - ≤ 2000 at ss
     - 996
     - 1092
     - 1188
     - model
   * - Phase error through 80 °C ramps, least-room ramps included (ps)
     - ±5
     - -0.36
     - 5.93 (pending)
     - -0.47
     - model
   * - Band changes in the ramps
     - 0
     - 0
     - 0
     - 0
     - model
   * - Losses of lock in the ramps
     - 0
     - 0
     - 0
     - 0
     - model
   * - Failed checks of the logic bench
     - 0
     - 0
     - 
     - 
     - logic bench (model)
   * - Reference outside every band fails cleanly
     - 1
     - 1
     - 
     - 
     - logic bench (model)
   * - Unknown outputs after reset
     - 0
     - 0
     - 
     - 
     - Icarus reset test
   * - A refresh grant up to 250 ps after clk_logic gives one precharge
     - 1 (own row)
     - 1
     - 1
     - 1
     - refresh bench


``.ci/run`` on revision 47c3fa7, which adds the flow bench of the logic and
the monitor bench's read of a metastable flip-flop, ended SIGNOFF FAIL. Its
line bench at ss passed its 30-minute time-out while the end of the run
above shared the machine, so the line rows had no figure, and the bench's
time-out is now 90 minutes. Every other figure it shares with the run of
c237247 is equal to the last digit, and its flow bench gave the figures in
the README.

Results of the CI run of revision 3c97264
-----------------------------------------

The figures below come from one run of ``.ci/run`` (``make check``, which runs
pytest beside ``signoff run signoff/damtap.toml``) on revision 3c97264, in a
fresh clone with an empty HOME, on 8 cores, at the corners of the
specification: tt (0.70 V, 27 °C), ss (0.665 V, 125 °C, passives +15 %) and
ff (0.735 V, -40 °C, passives -15 %). It took 3833 s and ended SIGNOFF FAIL,
because the line bench stopped on a name left over from a merge before it
printed its figures. The line bench was mended on revision 2ad0ee9 and run
alone at tt, ss and ff (``signoff sim``), and its figures below come from those
runs. Every other row that failed stands in ``signoff/pending``, the three
planted faults were caught (399 s) and pytest passed (887 tests). Every
circuit figure is schematic, with 0.15 fF of wire on every net. The line bench
runs the transistor line. The settling run (bench ``loop``) runs refbuf, bbpd,
pulse_gen, pump and monitor as transistors around stand-ins of the line and
dividers fitted at the corner, with dll_ctrl co-simulated. The cycles run is
ten reference cycles of the whole transistor deck. The line mismatch bench
runs refbuf, the line with both buffer paths and bbpd under 30 seeds of
threshold mismatch. The model and logic benches run the loop model on tables
that they measure from the block benches at the corner, with dll_ctrl under
cocotb. Every run is noiseless, so the ripple is that of the loop's own steps
and no jitter.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - Lowest reference covered (GHz)
     - ≤ 1.8
     - 1.466
     - 1.196
     - 1.684
     - line bench (2ad0ee9)
   * - Highest reference covered (GHz)
     - ≥ 2.1
     - 3.449
     - 2.550
     - 4.551
     - line bench (2ad0ee9)
   * - Least band overlap (%)
     - ≥ 10
     - 87.8
     - 88.1
     - 87.8
     - line bench (2ad0ee9)
   * - The same three at the slow-cold crossing (ss, -40 °C, 0.665 V) (own rows)
     - ≤ 1.8, ≥ 2.1, ≥ 10
     - 
     - 1.502, 3.216, 87.5
     - 
     - line bench at ss (2ad0ee9)
   * - Worst adjacent spacing under mismatch, abs(mean) + 3σ over 30 seeds (ps)
     - ≤ 3
     - 19.33 (pending)
     - 19.70 (pending)
     - 17.74 (pending)
     - line mismatch bench
   * - Reaches and holds lock
     - 1
     - 1
     - 1
     - 1
     - settling run
   * - Ripple in lock over refresh grants of both signs, peak to peak (ps)
     - ≤ 1.0 (stretch 0.5)
     - 0.562
     - 0.592
     - none: 2 up and 2 down grants (pending)
     - ripple run of the loop bench
   * - Bandwidth from the 10 ps step (MHz)
     - ≤ 50
     - 17.5
     - 19.8
     - 16.4
     - settling run
   * - Model against the settling run on the step (%)
     - ≤ 20
     - 8.9
     - 10.8
     - 12.9
     - settling run and model
   * - Correct count and sign of pump events
     - 1
     - 1
     - 1
     - 1
     - cycles run
   * - Static error of n16 against ref (ps)
     - ±4
     - -0.05
     - 0.26
     - -0.17
     - cycles run
   * - Worst spacing against T/32, no mismatch (ps)
     - ≤ 1 (own row)
     - 0.08
     - 0.27
     - 0.39
     - cycles run
   * - Monitor window flip-flops' sampling skew against the detector, crossings included (ps)
     - ≤ 0.3 (own row)
     - 0.000
     - 0.000
     - 0.000
     - skew bench
   * - Smallest error that trips the monitor (ps)
     - ≥ 10
     - 12.19, seeds 11 and 12 (f8ecc53)
     - 10.13, kept draw (23cfbad)
     - 12.58, seed 11 alone (1df9efe)
     - monitor bench, outside CI (pending)
   * - Largest error that does not trip the monitor (ps)
     - ≤ 22
     - 19.74, seeds 11 and 12 (f8ecc53)
     - 23.34, kept draw (0d9c570, pending)
     - 18.88, seed 11 alone (1df9efe)
     - monitor bench, outside CI (pending)
   * - Lock time from an 80 ps error (ns)
     - ≤ 2000 at ss
     - 996
     - 1092
     - 1188
     - model
   * - Phase error through 80 °C ramps, least-room ramps included (ps)
     - ±5
     - -0.36
     - 5.93 (pending)
     - -0.47
     - model
   * - Band changes in the ramps
     - 0
     - 0
     - 0
     - 0
     - model
   * - Losses of lock in the ramps
     - 0
     - 0
     - 0
     - 0
     - model
   * - Failed checks of the logic bench (of 38)
     - 0
     - 0
     - 
     - 
     - logic bench (model)
   * - Reference outside every band fails cleanly
     - 1
     - 1
     - 
     - 
     - logic bench (model)
   * - Unknown outputs after reset
     - 0
     - 0
     - 
     - 
     - Icarus reset test
   * - A refresh grant up to 250 ps after clk_logic gives one precharge
     - 1 (own row)
     - 1
     - 1
     - 1
     - refresh bench


The spacing under mismatch misses by far, at every corner, and always at
the wrap p16 to n1. The edge launched by ref and the edge launched by refx
cross the line on disjoint strong devices, and the detector holds only n16
against ref, so the whole difference of the two edges over the line, with
the skew of refx against ref that refbuf adds, lands on that wrap (sigma
6.0 ps at tt in this run). The inner pairs read 5.8 to 6.2 ps. No sizing can
close it, since the offset is 15 mV on every instance whatever its size.
Three recorded attempts ran as patches on a copy of the tree (`make
attempt`, line mismatch bench at tt, 30 seeds, schematic, revisions da8988b,
2cd0fe5 and b809cde). A skew control of refx against ref, held at each seed's balance,
took the worst pair to 8.49 ps, and an averaging ring of ideal resistors on
the taps or a series resistor in each element took about a sixth off the
inner sigma (worst inner pair 4.8 to 4.9 ps). None is in the design, and the
row stays missed (design note on the spacing under mismatch).

The monitor figures come from the monitor bench's own runs outside CI (the
monitor document). Its kept draw is seed 11 as it was drawn in netlist order
before the draws were keyed by instance path, since that draw missed the
ceiling at ss: element 16 of the line is 3.0 ps slow in it, and with
mismatch everywhere but the monitor the largest quiet error still reads
22.30 ps (design note on the monitor under mismatch at ss). Seed 12 has not
run at ss and ff, and no whole ff run has finished.


Operating point
---------------

The loop locks low in vtune, at 0.25 to 0.35 of vdd, where the line can
still get faster by the drift of an 80 °C heating ramp. The pump's
reservoirs are 1.4 fF (up) and 3.1 fF (down) on a 1.35 pF cint, dll_ctrl's
centre window is 99 to 129 of full scale, and the preset, at which the walk
judges the bands, holds vtune at 0.30 of vdd. Over that window the step
table of the model bench (ps of line delay an up or a down event, every
band, -40, 27 and 125 °C) reads 0.131 to 0.261 ps at tt, 0.131 to 0.252 ps
at ss and 0.137 to 0.289 ps at ff. The design notes on the three drift
attempts give the path there. The model bench also runs, at each corner, the
heating and the cooling ramp with the least tuning room over 1.8 to 2.1 GHz
and -40 to 125 °C, with the band confirmed by dll_ctrl's own acquisition. At
ss the heating ramp from -40 to 40 °C at 1.815 GHz, locked in band 7 at 0.345
of vdd, runs out of tuning and ends 5.93 ps slow (5.91 in the run of
2f8cd53), so ``drift_error`` stands in
``signoff/pending``. A narrower centre window held every such ramp in a trial,
but it was not built after its reading (design notes on the ramps with the
least tuning room and on the fourth drift attempt, design review D1 to D7).
Rail detection acts in every band and steps
the band toward the lock point, so a walk that ends in a band whose lock
point lies beyond a rail still locks (doc/dll_ctrl.rst).


Settling run
------------

The settling run's detailed figures below are those of the CI run of
revision 2f8cd53, before the second dummy element. In the run of 3c97264 the
run locked in 46.92, 46.95 and 50.91 ns after the release at tt, ss and ff,
with a lock residual of 0.014, 0.164 and 0.021 ps, a mean error in lock of
-0.22, -0.16 and -0.03 ps, ripple-run grants of 3 / 4, 3 / 6 and 2 / 2 (up /
down) and the bandwidths and agreements of the table above.

.. list-table::
   :header-rows: 1

   * - Figure of the settling run (bench ``loop``)
     - tt
     - ss
     - ff
   * - locked
     - 1
     - 1
     - 1
   * - band (lock vtune as a share of vdd)
     - 4 (0.317)
     - 0 (0.316)
     - 7 (0.324)
   * - phase error at the start (ps)
     - 21.3
     - 21.0
     - 21.2
   * - reference cycles of the acquisition, from the expected slew
     - 139
     - 132
     - 146
   * - lock after reset release (ns)
     - 46.9
     - 47.0
     - 50.9
   * - lock residual, 32 reference cycles after lock, peak to peak (ps)
     - 0.015
     - 0.237
     - 0.031
   * - mean error in lock (ps)
     - 0.02
     - 0.09
     - 0.27
   * - ripple run: bench current, sunk then sourced (nA)
     - 80
     - 92
     - 68
   * - ripple run: refresh grants from lock to the end, up / down
     - 3 / 5
     - 4 / 5
     - 0 / 1, too few
   * - ripple run: ripple over that window, peak to peak (ps)
     - 0.571
     - 0.592
     - none
   * - ripple run in the model: grants up / down, ripple (ps)
     - 47 / 56, 0.527
     - 47 / 56, 0.566
     - 47 / 57, 0.481
   * - 10 ps step, period +20 ps: settling, settling run / model (ns)
     - 17.6 / 16.5
     - 15.9 / 14.8
     - 18.6 / 17.0
   * - 10 ps step, period -20 ps: settling, settling run / model (ns)
     - 14.0 / 12.8
     - 12.4 / 11.9
     - 15.5 / 13.2
   * - bandwidth, the worse step (MHz, limit 50)
     - 17.4
     - 19.7
     - 15.6
   * - model against the settling run (%, limit 20)
     - 8.6
     - 6.9
     - 14.9
   * - step an event in fast mode, up / down (mV) at vtune (mV)
     - 0.69 / 0.54 at 192
     - 0.71 / 0.49 at 186
     - 0.73 / 0.58 at 207
   * - stand-in against the transistor line on the step (%)
     - 0.19
     - 0.22
     - 0.54
   * - step an event at the middle of the centre window, up / down (mV), settling run
     - 0.659 / 0.502
     - 0.612 / 0.443
     - 0.705 / 0.523
   * - the same in the cycles run (whole transistor deck)
     - 0.662 / 0.504
     - 0.605 / 0.444
     - 0.711 / 0.510
   * - seconds a reference cycle, acquisition / ripple run
     - 6.5 / 7.7
     - 6.2 / 7.8
     - 7.6 / 7.9


The ripple run starts at the lock point with no mode held and puts a bench
current on vtune, which the product does not have, sunk until 70 ns and then
sourced, so that refresh grants of both signs fall in its window (the ripple
run document). Its figure counts only when the window from lock to the end
of the run holds three grants or more of each sign. At ff the 68 nA moved the
error from -0.12 to +0.50 ps and back, and only one grant fell, so the ff
figure is missing and the ripple row stands in ``signoff/pending``. The stretch
limit of 0.5 ps is missed at tt and ss. The stand-in's step check now reads
each step over a whole half period (design note on the step check at
1.8 GHz).

The settling run releases dll_ctrl's reset at 1 ns, so its lock and start
times count from there (design note on the cost of the settling run). Its
step runs carry the monitor as a load only, since fast mode is held and
lol_hit cannot act, and record 60 reference cycles after the step. At ff one
fast-mode decision before the step, which sat at the detector's flip point,
went the other way from the run before, so the step settled 0.6 ns sooner
on the longer period and 0.4 ns later on the shorter (design note on the
cost of the step runs and the model tables). The step an event at the
middle of the centre window, read from each event's own share ratio, agrees
between the settling run and the cycles run within 0.4, 1.1 and 2.5 % in mV
and 1.8, 2.3 and 1.8 % in ps at tt, ss and ff (doc/step_run.rst). The
lock transient of the settling run at tt is ``doc/lock_transient_tt.png``,
drawn by ``damtap.plots.lock_transient`` from that run.


make settle
-----------

``make settle`` runs the loop bench's acquisition alone at tt
(``benches/settle.toml``, the bench with ``--acquisition``, outside the sign-off
run). It measures the line bands, the vtune load and the dividers, fits the
stand-ins and runs the settling run, with none of the step runs, step checks
and model tables. While the settling run goes, it prints a line every 2 ns of
simulated time, counted from the start of the run (the bench's own figures
count from the reset release at 1 ns):

::

    44.0 of 72.0 ns  phase error   +0.01 ps  band 4  FINE    vtune 220.6 mV


On an otherwise idle machine, from a fresh clone of revision c470c13 with an
empty HOME, ``make settle`` took 9.5 minutes (571 s) and locked at tt in band 4.
From a fresh clone of revision fef2a41 with an empty HOME, ``make settle`` took
19 minutes (1153 s), started at nice 4 on 8 cores shared with other runs at a
load of 8 to 10. The preparation took 200 s, the settling run 913 s (6.3 s a
reference cycle), and the netlists, logic and Python packages the rest. It
locked in band 4, 46.92 ns after the reset release, from a start error of
21.27 ps, with 0.013 ps of lock residual and a mean error of -0.029 ps. The design note on the settling
run's progress says how the lines are read and what they cost. ``make settle``
exits 0 when the run locks, whatever the bench's other figures say, and stops
with a plain message when the bench fails before its lock figure or the run
does not lock. ``.ci/run`` calls ``make check``.


make full-lock
--------------

``make full-lock`` was run once more, outside CI, on revision dc790a8 (the
low lock point, 1.4 and 3.1 fF reservoirs): the whole transistor deck with
dll_ctrl co-simulated locked at tt in band 4, 50.4 ns after the release of
reset from a start error of 22.6 ps, with frz at 46.4 ns, a mean error in
lock of -0.14 ps and a ripple of 0.010 ps peak to peak, vtune settling at
0.317 of vdd, at 31.2 s of one core a reference cycle (4692 s in all). Its
fast-mode steps were 0.68 mV up and 0.54 mV down an event at 209 mV,
against 0.69 and 0.54 mV at 192 mV in the settling run of the CI run. The run before it, on revision 385e627 (2 fF reservoirs,
an earlier band rule), locked in 43.4 ns with a mean error of -0.28 ps.


make settle-range
-----------------

``make settle-range`` was run once, outside CI, on revision 3480f96: the
settling run at 1.8 GHz at ff and at 2.1 GHz at ss, side by side, with every
run and table of the bench at its own reference (stand-ins fitted at the
corner, schematic, model on tables measured at the corner). Both locked and
met every row of the settling run. At 1.8 GHz at ff the band nearest the
centre window is band 7, whose lock point lies below the window, so the run
starts fast and slews down by small down events; the acquisition now takes
its length from that slew (design note on the acquisition length). At
2.1 GHz at ss band 0 locks above the window. The ripple is read over 32
reference cycles after lock, as at 2.0 GHz.

.. list-table::
   :header-rows: 1

   * - Figure of ``make settle-range`` (revision 3480f96)
     - 1.8 GHz, ff
     - 2.1 GHz, ss
   * - locked
     - 1
     - 1
   * - band (lock vtune as a share of vdd)
     - 7 (0.188)
     - 0 (0.381)
   * - phase error at the start (ps)
     - -24.2
     - 21.8
   * - reference cycles run (expected slew, events)
     - 209 (206)
     - 147 (118)
   * - lock after reset release (ns)
     - 83.3
     - 48.5
   * - ripple in lock, peak to peak (ps)
     - 0.019
     - 0.019
   * - mean error in lock (ps)
     - -0.21
     - -0.13
   * - 10 ps step, period +20 ps: settling, settling run / model (ns)
     - 29.9 / 26.0
     - 14.5 / 12.8
   * - 10 ps step, period -20 ps: settling, settling run / model (ns)
     - 11.0 / 9.7
     - 14.5 / 14.6
   * - bandwidth, the worse step (MHz, limit 50)
     - 22.4
     - 17.1
   * - model against the settling run (%, limit 20)
     - 12.9
     - 11.7
   * - stand-in against the transistor line on the step (%)
     - 0.72
     - 0.28
   * - wall time of the bench (s)
     - 2040
     - 998


The same bench at tt at 2.0 GHz on revision 5db6216 (139 cycles) gave every
figure of the settling-run table above at tt to its last digit. The pump's
step and leakage sweeps of the model's tables still run with 2.0 GHz tap
timing at every reference.


make crossings and make doubled-wire
------------------------------------

``make crossings`` runs the shortest bench of each block at the four crossings
that the specification's ranges allow (slow and cold, fast and hot at low
supply, and the passives spread against the devices both ways), and ``make
doubled-wire`` runs every bench and row of the sign-off run with 0.30 fF of
wire on every net. Both are outside CI. ``benches/variants.py`` writes their
configurations into ``build/variants/`` from ``signoff/damtap.toml``, and each
run leaves ``spec/values.csv`` and ``spec/table.md`` under
``build/signoff/damtap_crossings/`` or ``build/signoff/damtap_doubled_wire/``,
prints its table and fails when a row is missed. ``VARIANT_JOBS`` sets how many
benches run at once (every core by default). The crossings took 15 minutes
at two benches at once before the monitor bench joined them (the corner
crossings document). The doubled-wire run of revision c237247 took 6396 s
with eight benches at once, beside other work, and that of revision bd45efa
6613 s in its sign-off rows.
Its figures and failures are in the design note on the doubled wire load and
in the datasheet's margins table.
``make datasheet`` writes the tables and plots of ``doc/datasheet.rst`` from the
folders of finished runs, for example ``make datasheet RUN=build/signoff/damtap
REVISION=<revision>`` after a whole ``signoff run``, with ``DOUBLED`` and
``DOUBLED_REVISION`` for the doubled-wire run. A folder may name its own
revision as ``FOLDER@REVISION``. A run that is not given prints as not run.


make monitor and make mismatch-seeds
------------------------------------

``make monitor`` runs the monitor bench of the sign-off configuration at tt,
ss and ff, one corner after another, and prints its trip figures. ``make
mismatch-seeds`` runs the line mismatch and monitor benches over all thirty
of their fixed seeds at every corner, where the sign-off run gives them the
first ten. Its configuration is written by ``benches/variants.py`` like the
ones above, and its results are recorded in the design note on the spacing
under mismatch and in the monitor document.

The line mismatch bench has run over all thirty seeds on revision d265c46
(design note on the spacing under mismatch). The monitor bench ran over all
thirty on revision bd45efa, as one ``signoff sim`` a corner on the
configuration that ``make mismatch-seeds`` writes, and its figures are in
the monitor document (Over all thirty seeds). A whole ``make
mismatch-seeds`` on revision bd45efa, started at low priority beside the CI
run, had reached the fourth seed of each corner after two hours and was
stopped to leave the cores to the doubled-wire run and the crossings.


make attempt
------------

``make attempt ATTEMPT=<name> BENCH=<bench> CORNER=<corner>`` runs one bench at
one corner with ``benches/attempts/<name>.patch``, a recorded design attempt
that is not part of the design. Each patch names the revision that its
recorded run used, and the target applies it to a copy of that revision's
tree, so an attempt stays runnable as the design moves on. The runs and
figures of each attempt are in the design note that it names.


Wall time of earlier CI runs
----------------------------

The whole CI run of revision 2f8cd53 took 1902 s (32 minutes) on 8 cores,
against the 75 minutes allowed, and the run of revision 3178621 2848 s on a
machine shared with other runs. The loop benches' ripple runs, 264
reference cycles each, are the last runs to end. Every bench but the refresh bench is
over its share of the simulation budget (``bench-budgets`` in
``signoff/pending``, design note on the wall time of the CI run).


