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

``benches/monitor.py`` is the command bench ``monitor``. Its deck
(``damtap.monitor.deck``) holds refbuf fed by a reference source behind
100 ohm with 12 ps edges, the whole transistor line with both buffer paths
and a sampler load on every phase, bbpd, div4, both deser4 and the
monitor, all connected as in the top deck. pulse_gen and the pump are left
out, so an inverter stands for pulse_gen's first gate on its control taps,
on early_a, early_b and slot, and for dll_ctrl's on lol_hit, and every
other control tap carries its spare inverter as in the top deck. The
monitor's clocks ref_re, ref_rl and refx_rs come from refbuf, and
clk_logic comes from div4. Only vtune, the band bits and the supply are
bench sources. The deck has 1938 transistors.

The phase error is measured from the waves, cycle by cycle, as
e = t(n16 rise) - t(ref rise), with n16 the line's own tap before its
buffers and ref the line input. lol_hit is read one reference period after
each rising clk_logic, at the value that dll_ctrl would take at its next
edge.

For each frequency the bench first finds the band that dll_ctrl settles on
(the walk from band 3 and the re-centring, on transistor line tables at
that frequency), then measures a finer line table of that band around the
expected trips. The line table drives element 1 from inverters, and its
errors read 4 to 8 ps below the bench deck's at tt (design note on the
monitor bench's vtune map), so two short holds of the bench deck at the
vtunes of the expected trips move the table onto the deck.

The ramps are centred on the trips that the line table gives, element 16's
delay on the slow side and element 17's on the fast side, each at the
vtune of the ideal trip. Each trip is then found inside one transient.
vtune holds the error 2 ps inside that centre for four cycles and then
ramps it outward at about 0.25 ps a reference cycle to 2 ps beyond it
(3 ps either side for a mismatch seed). The trip lies among the four
reference edges of the first collection that reads 1, after
the last edge of the collection before it, which read 0. The bench prints
the middle of that bracket as the trip and half its width as the bound.
Both the ramp and the read-out latency are inside that bound: the sticky
bit and the collection at clk_logic place the first miss within one logic
cycle, four reference cycles, and the ramp moves the error by about 1 ps
over them, so the bound is near 0.5 ps. A ramp that starts past its trip
or ends before it is run once or twice more, placed by the errors it
measured. trip_floor_ps is the smallest low end of any bracket, and
trip_ceiling_ps the largest high end, so both figures lean toward failing.

At tt the bench also holds the error at 0, +5 and -5 ps at 2.0 GHz for 64
reference cycles of whole collections each and prints quiet_ok = 1 when
lol_hit stays 0 in all of them (the project's row ``monitor_quiet``). The
±5 ps holds lead into the ramps of the same sign, so they cost one
transient each.

Mismatch seeds give every transistor instance of the deck its own
DELVTRAND, drawn with a sigma of 15 mV from a fixed seed and the instance
path (``damtap.mismatch``). A seed runs the two cases that set the floor and
the ceiling, the fast side at 2.1 GHz and the slow side at 1.8 GHz, each
after a hold that moves the map onto that seed's line. The hold only places
the ramp, and the trip is read from the seed's own waves like any other.
The bench prints the seeds, the sigma and each seed's trips. Before
revision 64dc40d the values were drawn in netlist order, so a seed of an
older run names another draw. Seed 11 as it was then drawn moved the slow
side at 1.8 GHz past the ceiling at ss, so the bench keeps that draw as a
third case, read by instance path from
``tests/cases/monitor_draw_seed11_netlist_order.txt`` (written by
``tests/cases/monitor_draw.py``). A device that the file does not name
takes seed 11's own draw by instance path, and the bench prints how many
did.

======================================  ===============================================
Figure                                  Meaning
======================================  ===============================================
trip_floor_ps                           smallest error magnitude that can trip, over
                                        frequencies, signs and seeds
trip_ceiling_ps                         largest error magnitude that can stay quiet
trip_<f>_<side>_ps                      trip at a frequency, slow side (+) or fast (-)
trip_<f>_<side>_bound_ps                half the width of its bracket
trip_<f>_<side>_seed_min_ps, _max_ps    smallest and largest trip magnitude over seeds
                                        and kept draws
quiet_ok                                1 when the quiet holds never set lol_hit (tt)
ramp_ps_per_cycle                       largest median change of error a cycle
readout_bound_ps                        largest bound of any trip
mismatch_seeds, mismatch_draws          seed count and kept draw count
mismatch_sigma_mv                       sigma of the threshold offsets
bench_seconds, bench_cpu_seconds        wall and CPU time of the bench
======================================  ===============================================

Results
-------

Every figure below is from the schematic, with 0.15 fF of wire on every
net. The tt column is the run of revision f8ecc53 by ``signoff sim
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
