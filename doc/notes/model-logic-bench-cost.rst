Model and logic bench cost
==========================

The model bench has a share of 6 core-minutes a corner and the logic bench
of 8. In the CI run of revision 99a554a (8 cores, 11 to 18 processes) the
model bench took 1137, 1342 and 1787 s of CPU time at tt, ss and ff, of
which 836 to 1246 s went to its block tables and 277 to 515 s to the runs of
dll_ctrl under cocotb, and the logic bench 580 s at tt. This note gives what
was cut, why no figure moves, and what is left.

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
of the tt run read both words right and the same load margin, 17.1943 ps.
The deck took 86 s at tt in the run after the cut, where the 13-cycle deck
had taken about 120 s of one core at that load.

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
of the run. Its decks took 115 s of the tt run, so a deck of the shared
state alone would save about 75 s. The Verilator build of dll_ctrl takes
37 s of CPU time (12 s of wall time) in every model bench run.

Cost
----

All runs are ``signoff sim signoff/damtap.toml BENCH --corner C`` on the
shared machine at a load of about 8 to 10 on 8 cores. The model bench at tt
before the cuts is the run of revision dc790a8, and the logic bench before
the cuts the same revision.

==============================  ==========  ==========
Logic bench at tt               before      after
==============================  ==========  ==========
bench_cpu_seconds               512.4       462.2
bench_seconds                   313.7       271.1
tables, wall (s)                289         243
==============================  ==========  ==========

The logic bench passed the same 38 checks with the same details before and
after (lock times, bands, mean errors and counts).
