Loss-of-lock monitor
====================

The monitor checks in every reference cycle that the line's last taps sit
where lock puts them. Two flip-flops sample at the replica ref. One samples
n15 and must read 1, the other samples d17n and must read 0. In lock n15
rises one element delay ahead of ref and d17n one element delay after it,
so the window is two element delays wide and centred on ref. A miss sets a
sticky bit, and at each rising clk_logic a collector flip-flop takes the
miss or the sticky bit into lol_hit, which dll_ctrl counts in LOL_COUNT.
The circuit and its clocks are described with the other logic cells
(the logic cells document, Monitor) and the clock change that put each
window flip-flop on a tap buffer of its own is in the design note on the
monitor's clock skew.

Where it trips
--------------

With a phase error e the line's total delay is 16τ = T/2 + e, and n15
rises 15τ after refx, that is T/2 + 15(T/2 + e)/16 after ref. It still
reads 1 at the next ref while that is under T, so the window trips on the
slow side at e = +T/30 (16τ/15 of the locked τ). d17n rises 17τ after refx
and must not have risen by the next ref, which fails at e = -T/34 (16τ/17).
Put another way, the slow side trips when the error reaches element 16's
delay and the fast side when it reaches element 17's. Element 17 is
therefore loaded by a dummy element 18 like every other element, since
without it element 17 ran about 3 ps fast at ss (design note on the
monitor's late window edge).

=========  ===================  ===================
Reference  Slow side, +T/30     Fast side, -T/34
=========  ===================  ===================
1.8 GHz    +18.52 ps            -16.34 ps
2.0 GHz    +16.67 ps            -14.71 ps
2.1 GHz    +15.87 ps            -14.01 ps
=========  ===================  ===================

The specification's rows ask that the monitor trips for any error of 22 ps
or more and never below 10 ps, so the ends are the slow side at 1.8 GHz
(3.5 ps of room) and the fast side at 2.1 GHz (4.0 ps). Sampler aperture,
the replica clocks' residual and mismatch must stay inside that room.

Monitor bench
-------------

``benches/monitor.py`` is the bench ``monitor`` of the sign-off run
(``signoff/damtap.toml``). It reads each trip as a sum of delays measured
in a short hold, so no run has to ramp the error through the trip.

The hold deck (``damtap.monitor.deck``) is the circuit of the line
mismatch bench with the real monitor on its clocks and data taps: refbuf
fed by a reference source behind 100 ohm with 12 ps edges, the whole
transistor line with both buffer paths and a sampler load on every phase,
bbpd, the monitor and div4. deser4 and pulse_gen are left out, and an
inverter stands for each of their inputs. cn15 and cd17n drive the monitor
alone, as in the top deck. The instances are named as in the line
mismatch bench and the top deck (``xrefbuf``, ``xline``, ``xbbpd``,
``xmonitor``, ``xdiv4``), so a seed gives every shared device the same
value in each.

For each frequency the bench finds the band that dll_ctrl settles on,
measures a line table of that band (the map of error against vtune) and
moves the map onto the hold deck with one hold at the ideal trip. Each case
then runs two holds, one at 1.8 GHz at the vtune where the map puts +T/30
and one at 2.1 GHz where it puts -T/34. A hold lasts three reference
periods after the supply ramp and reads two edges, which must agree within
0.05 ps in every term. At the last edge it reads:

======================  ===============================================
Term                    Read as
======================  ===============================================
e                       t(n16) - t(ref), at the line input
τ16                     t(n16) - t(n15)
τ17                     t(d17n) - t(n16)
ref_re, ref_rl          clock times at the monitor's pins, from ref
cn15, cd17n             data times at the monitor's pins, from ref
======================  ===============================================

The window flip-flops' margins are then bisected to 0.05 ps in a small
deck that holds only what they see: xearly, xlate, the or2 that their
outputs drive and the wire loads of their nets. These are cut from
``spice/monitor.sp`` into the subcircuit ``monitor_window``, placed as
``xmonitor``, so every device keeps its instance path (``xmonitor.xearly``
and so on) and a seed gives it the value it has in the hold deck. The
inputs are driven by PWL copies of the hold's ref_re, ref_rl, cn15 and
cd17n over the sampled edge and the one before. The data wave is moved later by a shift Δ from the
middle of its low phase ahead of the sampled edge, so the edge before keeps
the flip-flop's state as in lock. m_slow is the delay of cn15 at which
xearly misses and m_fast the advance of cd17n at which xlate catches.

The nominal case runs first, and its bisections are centred on the margins
of the ideal window with a bracket of ±6.4 ps (eight runs). Every other case
waits for it after its hold and is centred on the margins at which its own
pin times meet the nominal flip points, that is, with the same setup of
xearly (cn15 + m_slow - ref_re) and of xlate (cd17n - m_fast - ref_rl) as
the nominal case at that frequency. Its bracket is ±2.5 ps (seven runs),
which leaves room for the flops' own mismatch. A bracket that holds no flip
is widened once to ±40 ps.

As vtune moves, every element delay scales with the line's delay
16τ = T/2 + e, so cn15 moves by (1 - τ16/16τ) and cd17n by (1 + τ17/16τ)
for each ps of error. The trips are therefore

- slow side: e_trip = e + m_slow / (1 - τ16 / (T/2 + e))
- fast side: e_trip = e - m_fast / (1 + τ17 / (T/2 + e))

and the ideal window (m = τ = T/32 at e = 0) gives +T/30 and -T/34. Both
sides are read from each hold, so a case gives four trips. The side away
from its hold is carried about 35 ps (1.8 GHz) or 30 ps (2.1 GHz) from
the hold, and the bench prints that distance. The scaling leaves out
any move of the tap buffers and of refbuf's clocks with vtune.

The cases are the deck without mismatch, the first mismatch seeds of
``mismatch.SEEDS`` (ten in the sign-off run, and up to thirty with
``--seeds``) and the kept draw. Mismatch gives every transistor instance its own DELVTRAND,
drawn with a sigma of 15 mV from the seed and the instance path
(``damtap.mismatch``). Seed 11 as drawn in netlist order before revision
64dc40d moved the slow side at 1.8 GHz past the ceiling at ss, so the
bench keeps that draw, read by instance path from
``tests/cases/monitor_draw_seed11_netlist_order.txt``. A device that the
file does not name (the stand-in loads of the hold deck) takes seed 11's
own draw by instance path.

Two fixed-error runs check the trips against lol_hit itself: one at 2.1
GHz held at exactly -10 ps on the case with the smallest fast-side trip,
and one at 1.8 GHz held at +22 ps on the case with the largest slow-side
trip. vtune is placed from that case's hold and the map's slope, and a run
whose error lands more than 0.2 ps off is run once more at a vtune from the
secant. Each run covers at least three whole collections of lol_hit, read
one reference period after each rising clk_logic. fixed_runs_agree is 1
when each run trips exactly when its error lies past the predicted trip,
where a prediction within 0.1 ps (bisection and read-out) of the run's error
agrees with either reading.

At tt the bench also checks the window's polarity at 0, +5 and -5 ps of
error at 2.0 GHz, over 64 reference cycles of whole collections each, and
prints quiet_ok = 1 when lol_hit stays 0 in all of them (the project's row
``monitor_quiet``). The 64 cycles are a replay of one settled period of the
whole deck. For each error the whole deck is held for three periods, like a
case, and its e must lie within 1 ps of the target. The last period that
starts a quarter period before a ref edge is then checked against the
period before it (every edge of the monitor's and div4's inputs within
0.05 ps, and no sample more than 5 % of vdd apart) and replayed 72 times on
a deck of the monitor and div4 alone. That deck uses the hold deck's
instance names (``xmonitor``, ``xdiv4``), wire loads and next-stage
inverters on clk_logic, slot and lol_hit, with PWL sources at ref_re,
ref_rl, refx_rs, cn15, cd17n and div4's clock input refxl. lol_hit is read
in every collection of the replay as in a hold.

The replay is faithful because the held deck has no noise source and a
constant vtune. Once its line has settled, every period of the monitor's
inputs repeats the one before, as the check shows, so a long hold would
feed the monitor the same period 64 times. Only the monitor and div4 hold
state from cycle to cycle, and both run in the replay as transistors.

At ff every whole-deck run starts at a 1 ps step. The 2.1 GHz calibration
hold of revision bf68b08 lost its time step at 2 ps after 97 s and ran
cleanly at 1 ps, and one step for a whole corner keeps the calibration's
offsets valid for the case holds.

======================================  ===============================================
Figure                                  Meaning
======================================  ===============================================
trip_floor_ps                           smallest trip magnitude over cases, frequencies
                                        and sides
trip_ceiling_ps                         largest trip magnitude
trip_<f>_<side>_ps                      trip of the deck without mismatch
trip_<f>_<side>_mean_ps, _sigma_ps      mean and sigma over the seeds
trip_<f>_<side>_mean_plus_3sigma_ps     \|mean\| + 3 sigma, and \|mean\| - 3 sigma
trip_<f>_<side>_worst_seed              the seed nearest a limit, and its trip (_ps)
fixed_<f>_<side>_error_ps               error held in a fixed-error run, its
                                        collections and lol_hit
fixed_runs_agree                        1 when both fixed runs agree with the trips
quiet_ok                                1 when the quiet holds never set lol_hit (tt)
mismatch_seeds, mismatch_draws          seed count and kept draw count
mismatch_sigma_mv                       sigma of the threshold offsets
bench_seconds, bench_cpu_seconds        wall and CPU time of the bench
======================================  ===============================================

Results
-------

Every figure below is from the schematic, with 0.15 fF of wire on every
net, at tt. The first run of the hold bench (revision e9e3485, ten seeds
and the kept draw, by ``signoff sim signoff/damtap.toml monitor --corner
tt``) stopped on three of its 24 holds (seeds 3, 7 and 9 at 2.1 GHz), whose
last reading's flip window ran past the end of the hold (design note on the
monitor hold's flip window). The trips of its other 21 holds were read
again from its run folders by the bench's own functions, with ngspice
replaced by the runs already on disk:

==============================  ==============  ==============  ==============  ==============
Trip at tt (ps)                 1.8 GHz slow    1.8 GHz fast    2.1 GHz slow    2.1 GHz fast
==============================  ==============  ==============  ==============  ==============
without mismatch                +18.33          -16.32          +15.63          -14.17
ramp bench, without mismatch    +18.25          -16.84          +15.84          -14.30
seed mean (10, 10, 7, 7)        +19.49          -15.50          +16.18          -13.57
seed sigma                      1.84            1.92            1.37            1.76
\|mean\| + 3 sigma               25.00           21.25           20.30           18.84
\|mean\| - 3 sigma               13.98           9.74            12.06           8.29
seed nearest a limit            3: +21.77       4: -12.81       5: +17.93       5: -11.62
kept draw                       +21.44          -14.24          +18.43          -11.71
==============================  ==============  ==============  ==============  ==============

Over those 21 holds the smallest trip is 11.62 ps (seed 5, fast side at
2.1 GHz) and the largest 21.77 ps (seed 3, slow side at 1.8 GHz), so both
rows are met at tt, with 1.6 and 0.2 ps of room. Without mismatch the trips
lie within 0.5 ps of the ramp bench's bracket middles, inside its read-out
bound. The spread over the seeds is wider than the two seeds of the ramp
bench suggested: one sigma is 1.4 to 1.9 ps, and \|mean\| + 3 sigma of the
slow side at 1.8 GHz reaches 25.0 ps, past the ceiling, while \|mean\| - 3
sigma of the fast side at 2.1 GHz falls to 8.3 ps, under the floor.

With the fix, a whole run at tt with three seeds and the kept draw
(revision 8c4cf88, three seeds, five workers) met all four rows:

========================================  ================================
Figure at tt, revision 8c4cf88            Value
========================================  ================================
trip_floor_ps (at least 10)               11.71 (kept draw, fast, 2.1 GHz)
trip_ceiling_ps (at most 22)              21.77 (seed 3, slow, 1.8 GHz)
seed 3, fast side at 2.1 GHz              -13.27 ps
fixed run at 2.1 GHz, kept draw           -9.93 ps, lol_hit 0000, predicted
                                          -11.71 ps
fixed run at 1.8 GHz, seed 3              +21.98 ps (second run), lol_hit
                                          1111, predicted +21.77 ps
fixed_runs_agree                          1
quiet_ok (0, +5, -5 ps, 64 cycles each)   1 (held at -0.03, +5.01, -5.05 ps)
bench_seconds, bench_cpu_seconds          2000, 6791
========================================  ================================

Its other trips equal those of the first run. The fixed run at +22 ps lay
0.2 ps past seed 3's predicted slow-side trip and tripped in every
collection, and the one at -10 ps lay 1.8 ps inside the kept draw's fast
side and never tripped. The runs at every corner follow.

Results at tt, ss and ff
~~~~~~~~~~~~~~~~~~~~~~~~

The bench as it runs in the sign-off run was run at each corner by
``signoff sim signoff/damtap.toml monitor --corner <corner>`` on revision
46b3779, with the first ten seeds of the line mismatch bench and the kept
draw, four workers a corner and the three corners at once. All figures are
from the schematic with 0.15 fF of wire on every net. The floor is met at
every corner. The ceiling is met at tt and ff and missed at ss, where the
kept draw's slow side at 1.8 GHz trips at +22.82 ps and seed 7 at +22.04 ps
(``monitor_ceiling`` in ``signoff/pending``).

==========================================  ==================  ==================  ==================
Figure (ps)                                 tt                  ss                  ff
==========================================  ==================  ==================  ==================
1.8 GHz slow, without mismatch              +18.33              +18.65              +18.44
1.8 GHz fast, without mismatch              -16.32              -15.99              -16.41
2.1 GHz slow, without mismatch              +15.69              +16.01              +15.58
2.1 GHz fast, without mismatch              -14.17              -13.84              -14.12
1.8 GHz slow, mean and sigma of ten seeds   +19.49, 1.84        +19.80, 1.90        +19.23, 1.59
2.1 GHz fast, mean and sigma of ten seeds   -13.39, 1.50        -13.04, 1.69        -13.43, 1.28
1.8 GHz slow, \|mean\| + 3 sigma            25.00               25.51               24.01
2.1 GHz fast, \|mean\| - 3 sigma            8.88                7.95                9.58
1.8 GHz slow, seed nearest the ceiling      3: +21.78           7: +22.04           3: +21.40
2.1 GHz fast, seed nearest the floor        5: -11.61           5: -11.14           5: -11.70
kept draw, 1.8 GHz slow and 2.1 GHz fast    +21.44, -11.71      +22.82, -10.37      +21.41, -12.54
trip_floor_ps (at least 10)                 11.61               10.37               11.70
trip_ceiling_ps (at most 22)                21.78               22.82 (missed)      21.41
fixed run at 2.1 GHz, -10 ps                seed 5, 0000        kept draw, 0000     seed 5, 0000
fixed run at 1.8 GHz, +22 ps                seed 3, 1111        kept draw, 0000     kept draw, 1111
fixed_runs_agree                            1                   1                   1
quiet_ok (tt only)                          1
wall and CPU time (s)                       2323, 2822          1905, 1775          2711, 3339
==========================================  ==================  ==================  ==================

The fixed runs held -10.02, -10.01 and -10.01 ps and +21.98, +21.90 and
+21.94 ps. At ss the run at +21.90 ps lay 0.92 ps inside the kept draw's
predicted trip and never tripped, which agrees with the ceiling being
missed there. The three corners ran at once, and for their first 28 minutes
a doubled-wire run shared the machine, at loads of up to 32 on 8 cores, so
the wall times are long.

Over all thirty seeds
~~~~~~~~~~~~~~~~~~~~~

The same bench over all thirty seeds of the line mismatch bench, the
deck without mismatch and the kept draw ran on revision bd45efa, one
``signoff sim`` a corner on the configuration that ``make mismatch-seeds``
writes, with four workers a corner and the three corners at once. All
figures are from the schematic with 0.15 fF of wire on every net.

==========================================  ==================  ==================  ==================
Figure (ps)                                 tt                  ss                  ff
==========================================  ==================  ==================  ==================
1.8 GHz slow, mean and sigma of 30 seeds    +18.57, 2.15        +18.82, 2.08        +18.42, 1.77
2.1 GHz fast, mean and sigma of 30 seeds    -13.80, 1.39        -13.49, 1.47        -13.80, 1.34
1.8 GHz slow, \|mean\| + 3 sigma            25.03               25.06               23.74
2.1 GHz fast, \|mean\| - 3 sigma            9.63                9.07                9.79
1.8 GHz slow, seeds over 22 ps              18: +22.08          16: +22.42,         none (3: +21.40)
                                                                18: +22.13,
                                                                7: +22.04
2.1 GHz fast, seed nearest the floor        5: -11.61           5: -11.14           5: -11.70
kept draw, 1.8 GHz slow and 2.1 GHz fast    +21.44, -11.71      +22.82, -10.37      +21.41, -12.54
trip_floor_ps (at least 10)                 11.61               10.37               11.70
trip_ceiling_ps (at most 22)                22.08 (missed)      22.82 (missed)      21.41
fixed run at 2.1 GHz, -10 ps                seed 5, 0000        kept draw, 0000     seed 5, 0000
fixed run at 1.8 GHz, +22 ps                seed 18, 1111       kept draw, 0000     kept draw, 1111
fixed_runs_agree                            1                   1                   1
wall and CPU time (s)                       2408, 4517          1936, 3278          3084, 6340
==========================================  ==================  ==================  ==================

With thirty seeds the ceiling is missed at tt as well, by seed 18, whose
fixed run at +22.00 ps tripped, 0.08 ps inside its predicted trip and so
within the bench's bound. The ten seeds of the sign-off run miss it only at
ss. Over thirty seeds the sigma of the slow side at 1.8 GHz is about 2.1 ps
at tt and ss, against 1.8 to 1.9 ps over ten, and \|mean\| + 3 sigma is about
25 ps, 3 ps over the ceiling. That is the picture of the design review's
finding on the monitor window (R34): about two sigma of room on the slow
side, so a few parts in a hundred miss the ceiling.

At ff the ceiling holds over all thirty seeds, with \|mean\| + 3 sigma at
23.7 ps. The floor holds at every corner, and \|mean\| - 3 sigma of the fast
side at 2.1 GHz is 9.1 to 9.8 ps. ``signoff sim`` at ss and ff also lists
the row ``monitor_quiet``, whose holds run at tt only, as not measured, and
exits 1 for it.

Results of the ramp bench
~~~~~~~~~~~~~~~~~~~~~~~~~

These runs are of the ramp bench that the hold bench replaced. The tt
column is the run of revision f8ecc53 by ``signoff sim
benches/monitor.toml monitor --corner tt``, with seeds 11 and 12 drawn by
instance path, from before the kept draw was added. At ss the trips without
mismatch are from the run of revision 23cfbad, whose seeds were drawn in
netlist order, so its seed 11 is the kept draw. The kept draw's slow side
at revision 0d9c570 and seed 11's slow side as now drawn come from the
bench's own seed job run alone on the same deck. At ff the trips without
mismatch were read from the waves of the run of revision 4d4d2d5, stopped
before its seeds, with the bench's own functions, and seed 11 ran alone
through the bench's map, calibration and seed job (revisions 912d67d and
1df9efe), since a whole ff run takes several core-hours. Trips are the
middles of their brackets, and floor and ceiling are the brackets' ends.

==================================================  ==============  ==============  ==============
Figure                                              tt              ss              ff
==================================================  ==============  ==============  ==============
Slow-side trip at 1.8 GHz (ps)                      +18.25          +18.40          +18.40
Fast-side trip at 1.8 GHz (ps)                      -16.84          -15.85          -16.61
Slow-side trip at 2.0 GHz (ps)                      +16.68          +16.51          +16.46
Fast-side trip at 2.0 GHz (ps)                      -14.43          -14.11          -14.80
Slow-side trip at 2.1 GHz (ps)                      +15.84          +15.72          +15.13
Fast-side trip at 2.1 GHz (ps)                      -14.30          -14.19          -14.49
Largest read-out bound (ps)                         0.58            0.54            0.56
Slow side at 1.8 GHz, seed 11 (ps)                  +17.78          +17.36          +17.72
Fast side at 2.1 GHz, seed 11 (ps)                  -12.73          not run         -13.13
Slow side at 1.8 GHz, seed 12 (ps)                  +19.21          not run         not run
Fast side at 2.1 GHz, seed 12 (ps)                  -14.86          not run         not run
Slow side at 1.8 GHz, kept draw (ps)                not run         +22.82          not run
Fast side at 2.1 GHz, kept draw (ps)                not run         -10.66          not run
quiet_ok (0 and ±5 ps, 64 cycles each)              1               no holds        no holds
trip_floor_ps (at least 10)                         12.19           10.13           12.58
trip_ceiling_ps (at most 22)                        19.74           23.34           18.88
Wall time, core time (s)                            5620, 7564      1947, 3439      stopped
==================================================  ==============  ==============  ==============

Without mismatch every trip lies within 0.8 ps of the ideal window at
every corner, the farthest being the slow side at 2.1 GHz at ff (+15.13
against +15.87 ps), and the bound of the read-out is 0.46 to 0.58 ps.

Under mismatch, seeds 11 and 12 as drawn by instance path keep every trip
inside the rows where they ran. At tt they move the fast side at 2.1 GHz
by +1.6 and -0.6 ps and the slow side at 1.8 GHz by -0.5 and +1.0 ps, and
at ff seed 11 moves them by +1.4 and -0.7 ps. The kept draw misses the
ceiling at ss. Its element 16 is 3.0 ps slow and the window flip-flop
xearly catches 0.75 ps late, and with the monitor free of mismatch its
bracket top still reads 22.30 ps (design note on the monitor under
mismatch at ss). At ss the kept draw's fast side (-10.66 ps) and the floor
of 10.13 ps are from the run of revision 23cfbad, and the ceiling of
23.34 ps is the kept draw's bracket top at revision 0d9c570. Before
element 17 was loaded by a dummy, the fast side at tt at 2.0 GHz lay at
-12.41 ps (design note on the monitor's late window edge).

The bench is far over its share of the simulation budget. At tt it took
5620 s and 126 core-minutes with its quiet holds and two seeds beside
other runs on the machine, at ss 1947 s and 57 core-minutes (revision
23cfbad), and a whole ff run would take near four core-hours (design note
on the cost of the monitor bench).
