Table sweeps cut for the model and logic benches
================================================

The model bench took 1193 s of CPU and 749 s of wall time at tt, 472 s of
the wall time in its tables, and the logic bench 697 s of CPU and 802 s of
wall time (both benches at tt, on the shared machine at a load of 3 to 10 on
8 cores, before the cuts). Their shares of the simulation budget are 6
and 8 core-minutes. The decks of the model bench's tables at tt took, in
wall seconds of one ngspice process on that machine:

==========================================  ==========
Deck                                        Seconds
==========================================  ==========
line, 8 bands at 27 °C                      233
line, 2 bands at -40 °C (1.5 ps step)       103
line, 2 bands at 125 °C                     68
step, one vtune each (13 decks)             13 to 24
leakage, one vtune each (12 decks)          5 to 9
detector bisection (8 decks)                63
deser4, 15 reference cycles                 130
div4                                        12
==========================================  ==========

What was cut
------------

**Steps at -40 and 125 °C.** These temperatures measured three step points
and scaled the corner's seven between them. From -40 to 125 °C the up steps
move by 1 % at most and the down steps by 4 % at most (the smallest, at 0.1
of vdd), and nearly by one ratio at every vtune, so one point at mid-supply
now scales the whole table. Against the points that the three-point sweep
measured, the one-point table is off by 0.5 % (up) and 2.3 % (down, 0.133
against 0.136 mV at 125 °C and 0.1 of vdd). Four decks go, about 70 s.
Each step deck is independent of the others, so the one-point table is
exactly what the bench would measure. It was built from the earlier run's
tables and run through the model part of the bench and every closed-loop
run:

==================================  ===============  ===============
Figure (model, tt)                  3 points          1 point
==================================  ===============  ===============
model_step_largest_ps               0.288093          0.288589
model_step_smallest_ps              0.0731778         0.0732253
lock_time_ns                        1668              1668
drift_error_ps                      12.6458           12.6458
drift_band_changes                  0                 0
drift_lock_losses                   0                 0
model_bandwidth_mhz                 22.9763           22.9763
model_ripple_pp_ps                  0.228399          0.228399
==================================  ===============  ===============

The other figures of the bench did not move in their printed digits, and the
ramps' end vtunes moved by 1 mV at most.

**deser4 deck.** The deck ran 15 reference cycles. Its words are checked
from the first load with four shifts behind it, and the second checked word
of each side is read in the 13th cycle, so the deck now stops there. The
15-cycle waveform cut at 13 cycles and a 13-cycle run both read four right
words and the same load margin (17.19 ps), and the run took 115 s of CPU
against 130 s of wall time for 15 cycles. The deck alone at ss and ff, with
headers written as signoff writes them, read four right words at 13 cycles
as at 15, with load margins of 22.54 and 13.52 ps at both lengths.

**Records.** Each closed-loop run saves its record as an .npz, which
``np.savez_compressed`` deflated at level 6: 4.4 s of CPU for a
million-cycle ramp. Level 1 takes 1.6 s for the same 17 MB, since the float
rows hardly compress at either level.

What was not cut
----------------

The corner's seven step points stay. The share ratio that the model takes
from them stays within 5 % from 0.1 to 0.65 of vdd and the up ratio rises
by about a fifth toward 0.9 of vdd. Dropping the points at 0.35 and 0.65 of
vdd would miss the ratio by 2.5 %, and dropping 0.5 of vdd alone by 0.5 %
where the loop locks, to save 17 s a deck. The
leakage keeps its four points at each temperature, because it changes sign
and twentyfold over vtune and temperature, and its decks cost 5 to 9 s. The
line keeps every band at the corner and two bands at each other temperature,
since the second band is what ``model_line_scaling_error_ps`` is judged on.

The deser4 deck at a 2 ps time step limit took 62 s of CPU and read the same
words, with a load margin of 17.54 ps against 17.19 ps (tt). The model takes
only the sign of the margin, but a 2 ps limit has lost its time step at ff
in the cycles bench, and it was not run at ss or ff, so the deck keeps 1 ps.

The closed-loop part spends its time in cocotb, not in the length of its
runs, since every ramp is 2 ms by the specification and the other runs are a
few thousand cycles. A logic cycle of a ramp under Verilator took about
44 µs of CPU on the loaded machine, about 40 % of it in the model's numba
call and most of the rest in cocotb's wake at the falling clk_logic edge.
The model's call passes 17 arrays, and the dispatch of those takes about
8.5 µs of a 12 µs call when timed alone. Writing the words at once through
the GPI handle, not in a ReadWrite phase, changed nothing measurable.

Cost after the cuts
-------------------

The model bench was run twice at tt through ``signoff sim`` after the cuts,
on the same shared machine, first at a load of about 11 on 8 cores and then
at about 7 (the run before the cuts saw 3 to 10). The same line deck at
27 °C took 233 s of wall time before, and 405 and 264 s after:

==============================  ==========  ==========  ==========
Model bench at tt               before      after (1)   after (2)
==============================  ==========  ==========  ==========
bench_cpu_seconds               1193        1184        1214
bench_seconds                   749         943         678
tables, CPU (s)                 about 880   879         903
tables, wall (s)                472         655         474
closed loop, CPU (s)            about 270   280         285
closed loop, wall (s)           252         263         176
==============================  ==========  ==========  ==========

The tables' CPU before the cuts is the bench's less the model part and
closed loop, which took 312 s of CPU when run alone on the same tables.
Every figure after the cuts matches the one before to its printed digits,
except the step table ends (0.28859 and 0.073225 ps against 0.28809 and
0.073178 ps), as the run on the one-point table showed. The cuts remove four
step decks, two of fifteen cycles of the deser4 deck and about 3 s of CPU a
ramp record, about 100 s of CPU at the first run's rates, or 8 %. The runs
do not show it: the CPU time of one deck moves by more than that with the
machine's load, because a loaded core runs each process slower, so these
figures compare only runs at the same load.

The logic bench, with the thinner set of its own (three step points,
three leakage points, the bisection to 0.4 ps and the 13-cycle deser4
deck), took 577 s of CPU and 382 s of wall time against 697 s and 802 s
before (logic bench at tt, the run after at the lower load), and passed the
same 36 checks with the same lock times and bands.

The model bench stays well over its share of 6 core-minutes. At the first run's
rates about 400 s of CPU go to the line (every band at the corner, two at
each other temperature), 150 s to the nine step decks, 85 s to the leakage,
115 s to deser4, 63 s to the bisection and 270 s to the closed loop, of
which 38 s build Verilator and about 30 s start two cocotb processes and
compile the model. What would move it further lies outside the sweeps: a
model call that does not hand numba 17 arrays each cycle, or one line table
shared with the loop bench, which the rule that benches share no results
does not allow.
