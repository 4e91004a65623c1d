Model and logic bench cost
==========================

The model bench has a share of 6 core-minutes a corner and the logic bench
of 8. In the CI run of revision 99a554a (8 cores, 11 to 18 processes) the
model bench took 1137, 1342 and 1787 s of CPU time at tt, ss and ff, of
which 836 to 1246 s went to its block tables and 277 to 515 s to the runs of
dll_ctrl under cocotb, and the logic bench 580 s at tt.

Runs with dll_ctrl under cocotb
-------------------------------

A ramp is a million logic cycles, and each cycle is one wake of cocotb at
the falling clk_logic, one call of the model and one write of the words.
Timed alone on the tables of the model bench run at tt (best of five runs of
100000 cycles), the model's cycle took 3.9 µs inside a compiled loop, 6.8 µs
when ``step_cycle`` was called from Python with its 17 arrays, and 9.6 µs
through ``logic_cycle``. The compiled cycle was slow for its work, because
each half period called ``line_delays``, ``share_ratios`` and
``leakage_rate``, which sliced the tables and passed arrays on to smaller
functions, and numba counts references on every array it passes.

The changes, each checked on the tables of the model bench run at tt:

* ``run_cycle`` places the temperature on its three grids once a cycle and
  writes the half-period lookups out, with the same sums in the same order.
* The grid lookup bisects by hand. It gives ``np.searchsorted``'s index and
  compiles in 0.3 s against 0.9 s, in each of the three processes of the
  bench that compile the model.
* The model keeps its state in one float and one integer array and its
  tables in one flat array with a layout, so a call hands numba six arrays
  and an integer. A tuple of the nine tables cost as much as the arrays
  themselves, because numba types a tuple element by element.
  ``LoopModel.logic_cycle_packed`` takes the controls vector of the
  testbench as it is read and returns the words packed as the testbench
  takes them.
* The harness deposits the words through the GPI handle at the falling
  edge. cocotb's own write waits for a ReadWrite phase, a second wake in
  every cycle that changes the words, and dll_ctrl samples them only at the
  next rising edge.

Timed as before, the cycle now takes 1.9 µs in the compiled loop, 3.3 µs in
a direct call and 3.7 µs through ``logic_cycle_packed``. In one cocotb
process under Verilator, alternating blocks of 20000 cycles
of the old and the new harness around the same dll_ctrl, ten blocks each,
a cycle took 38.9 µs of CPU time (median) with the old code and 26.0 µs with
the new. A 200000-cycle ramp at tt gave the same record to the last bit
with either: the sum of its errors, of its control words and of its words
all equal.

The model bench's own runs with the pump held in one mode (the settling,
step, ripple, leakage and fast-mode ramp runs) now go through
``LoopModel.run_held``, one compiled loop over the cycles, with the ramp's
temperatures computed cycle by cycle with the sums the bench used before.
On the same tables every printed figure of that part is the same to its
last digit, and its CPU time fell from 22.8 to 14.0 s, most of the rest
being the compile. The fast-mode ramp took 16.9 s a million cycles and
takes 3.6 s.

Tables
------

**Detector bisection.** The flip of dff_pd after a 0 lay at -0.088, 0.218
and -0.159 ps at tt, ss and ff, and the bisection started on ±2 ps. It now
starts on ±0.5 ps. Halving either bracket lands on the same points once the
interval is 1 ps wide, so a flip inside the narrow bracket is found at
exactly the same skew, with the same pin skew read from the same deck, in
two runs fewer: 6 in place of 8 for the model bench (0.1 ps) and 4 in place
of 6 for the logic bench (0.4 ps). When both ends of the narrow bracket read
alike, the bisection runs again from ±2 ps. The detector offset of the tt
run after the change read -0.088288 ps, as before.

**deser4 deck.** The model takes the sign of the load margin and a check
that the loads hold the right bits. The first load with four shifts of each
side behind it falls at 3.1 ns, and its words are read at 4.1 ns, so the
deck now stops after 9 reference cycles (4.6 ns) and checks that one word of
each side, where 13 cycles checked two. A load one shift early or late would
read a different word on both sides (1100 or 0010 against 1001 on side a,
1101 or 0100 against 1010 on side b). Cut at 4.6 ns, the 13-cycle waveform
of the tt run read both words right and the same load margin, 17.1943 ps,
and the 9-cycle decks read 17.194, 22.544 and 13.519 ps at tt, ss and ff,
as the 13-cycle decks of the CI run did.

What was not cut
----------------

The step points above 0.65 of vdd stay, because the model bench's fast-mode
ramp at tt drives vtune to the rail, and the share ratio there comes from
them. The closed-loop runs stayed between 0.14 and 0.53 of vdd at tt. The
leakage keeps its four points at each temperature, and the line keeps every
band at the corner and two at each other temperature. The div4 deck (8 s)
stays apart from the deser4 deck, whose divider has too few edges in 4.6 ns
for div4's checks, which skip four periods.

The leakage deck runs three reservoir states and three capacitance ramps,
of which the model reads the shared state and the vtune ramp, about a third
of the run. Its twelve decks took 76 to 115 s in the tt runs below, so a
deck of the shared state alone would save 50 to 70 s. The Verilator build of dll_ctrl takes
37 s of CPU time (12 s of wall time) in every model bench run.

Cost
----

Every run below is ``signoff sim signoff/damtap.toml BENCH --corner C`` on
the shared machine, and every figure that the model and logic benches print
came out the same before and after, at every corner: lock_time_ns 996, 1092
and 1188, drift_error_ps -0.44888, 0.53726 and -0.49054, no band change and
no loss of lock, and the step table from 0.13056 to 0.26085, 0.13102 to
0.25238 and 0.13665 to 0.28881 ps at tt, ss and ff. Only the timings,
``model_seconds_per_million_cycles`` and the logged deser4 word delay
(43.93 against 43.91 ps at tt, a mean over fewer word edges) moved.

The CPU time of one ngspice deck moves with the machine's load by more
than the cuts: the line at 27 °C took 210 s in the tt run before and 301 s
in the tt run after, the same deck at two loads. The table below therefore
also gives the decks that changed, by the times of their run folders, and a
pair of runs made side by side, one ngspice process each, at the same load.

=================================  ===========  ===========
Model bench at tt                  before       after
=================================  ===========  ===========
revision                           dc790a8      308939e
bench_cpu_seconds                  1071.5       1073.4
bench_seconds                      570.6        598.3
model_table_cpu_seconds            774.2        848.5
closed_loop_cpu_seconds            274.1        213.8
model_seconds_per_million_cycles   16.9         2.8
line at 27 °C, wall (s)            210          301
deser4, wall (s)                   108          71
detector runs, wall (s)            77 (8)       54 (6)
=================================  ===========  ===========

The pair of runs side by side at tt, each with one ngspice process
(``DAMTAP_MODEL_WORKERS=1``), the one before from a work tree at revision
dc790a8 and the one after at revision 308939e, shows the cut at one load:

=================================  ===========  ===========
Model bench at tt, side by side    before       after
=================================  ===========  ===========
bench_cpu_seconds                  978.3        852.5
bench_seconds                      871.0        754.0
model_table_cpu_seconds            693.2        633.9
closed_loop_cpu_seconds            260.7        205.8
model_seconds_per_million_cycles   17.8         3.1
line at 27, -40 and 125 °C (s)     330          324
deser4 (s)                         89           62
detector runs (s)                  63 (8)       45 (6)
step decks (s)                     119          117
leakage decks (s)                  81           76
=================================  ===========  ===========

That is 126 s of CPU time, 13 %: 59 s in the tables, 55 s in the closed
loop and about 12 s in the held runs. At 852 s the model bench still takes
14 core-minutes at tt against its aim of 10.

At ss and ff the run before is that of CI (revision 99a554a, at 11 to 18
processes on 8 cores) and the run after is of revision 33dadb1 at a load of
about 8, so these columns overstate the cut:

==============================  ==========  ==========  ==========  ==========
Model bench                     ss before   ss after    ff before   ff after
==============================  ==========  ==========  ==========  ==========
bench_cpu_seconds               1341.8      1062.3      1786.9      1272.9
model_table_cpu_seconds         856.8       726.1       1246.4      957.9
closed_loop_cpu_seconds         465.2       323.3       515.4       304.1
==============================  ==========  ==========  ==========  ==========

==============================  ==========  ==========
Logic bench at tt               before      after
==============================  ==========  ==========
revision                        dc790a8     308939e
bench_cpu_seconds               512.4       456.4
bench_seconds                   313.7       255.2
tables, wall (s)                289         236
==============================  ==========  ==========

The logic bench passed the same 38 checks with the same details (lock
times, bands, mean errors and counts) before and after.

What is left
------------

Neither bench comes near its aim. After the cuts the model bench spent 630
to 960 s of CPU time on its tables in the runs above: the three line decks
(320 to 470 s), nine step decks (120 to 150 s), twelve leakage decks (76 to
115 s), deser4 (60 to 70 s), six detector runs (45 to 55 s) and div4. The
closed loop spends 23 to 29 µs of CPU time a ramp cycle at tt, of which
about 13 µs is cocotb's wake alone, and about 80 s in the Verilator build,
two model compiles and the records. The logic bench's line at the corner
alone is about 240 s of its 456 s. Below that lies either a leakage deck of
the shared state alone (50 to 70 s of the model bench), a line table shared
between benches, which the rule that benches share no results does not
allow, or a closed loop without a wake of cocotb every logic cycle.
