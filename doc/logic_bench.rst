Logic bench and the closed loop under cocotb
============================================

dll_ctrl runs in a Verilog simulator under cocotb, and the loop model
(``damtap.model``) stands in for everything around it. At every falling edge
of ``clk_logic`` a coroutine reads dll_ctrl's outputs, steps the model by one
logic cycle with them and drives the model's words back, so the controller
closes its loops around the model exactly as it would around the circuit.
The logic bench checks the controller's sequences this way, and the model
bench uses the same harness for the loop figures that need the logic (lock
time, drift through temperature ramps, ripple in lock and the fast-mode
step).

Harness
-------

``tb/dll_ctrl_cocotb.sv`` wraps dll_ctrl at its product parameters. The
500 MHz clock runs inside the simulator, and the ports are packed into one
input vector (``lol_hit``, ``pd_b``, ``pd_a``) and one output vector
(``state``, ``error``, ``lock``, ``refresh_dn``, ``refresh_up``, ``frz``,
``pump_en``, ``preset``, ``band``), so cocotb wakes once a cycle and reads and
writes one value each way. The register bus is left as it is and is driven
by the bench.

The timing follows the model document (Loop model, Interface and Words and
latency). The outputs that dll_ctrl sets at a rising edge are read at the
falling edge after it and handed to ``LoopModel.logic_cycle``, which runs
the eight half periods of that logic cycle. The words and ``lol_hit`` it
returns are driven at once, so dll_ctrl samples them at the next rising edge.
A bus write is driven at a falling edge and taken at the next rising edge,
and a read shows its data one cycle later.

``damtap.cosim`` builds the wrapper with ``cocotb_tools.runner`` into a
folder of the bench's run (under ``build/`` when signoff runs it) and runs
plans. A plan is a list of runs, and a run is a list of operations (reset,
bus write and read, run until a condition, temperature or frequency change,
temperature ramp, forced words or forced ``lol_hit``) that
``damtap.cocotb_loop`` carries out in one simulator process. Each run starts
a fresh model and resets dll_ctrl, and it leaves a record of every cycle:
the outputs, the words, the temperature and the model's own record, with
every half period where a figure needs it. A missing simulator, a failed
build, a test that raises or a plan that finishes fewer runs than it was
given all fail the bench.

Simulators
----------

cocotb returns to Python at every clock it waits for, so the cost of a cycle
is set by cocotb and the model, not by the RTL. The table gives the wall time
of a logic cycle in lock (the best of three runs of 1000 cycles each) and the
build time, from ``python -m damtap.cosim`` on the tables of the logic bench
run at tt, on the shared machine.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Simulator
     - Logic cycle (µs)
     - Build (s)
   * - Icarus 13
     - 65.8
     - under 0.1
   * - Verilator 5.046
     - 33.2
     - 9.6 (9 to 33 in the model bench runs)

The model bench runs its ramps, a million logic cycles each, in Verilator.
The logic bench runs about 0.17 million cycles, where Verilator would save
about 6 s and its build costs more, so it stays in Icarus, as does the reset
test.
The integer of the output vector is read through cocotb's GPI handle, because
building a ``LogicArray`` every cycle cost a third of the cycle. Unknown
outputs are the reset test's business.

Logic bench
-----------

The bench first runs the Icarus reset test (``reset_unknown_outputs``). It
then measures the model's tables at tt with the cheapest set that still
gives a loop the checks can judge (``damtap.tables.LOGIC_POINTS``). Every
case runs at the corner's own temperature, so only that temperature is
measured. The checks judge sequences, bands and lock, not the corner's
figures to a tenth of a picosecond, so the sweeps are thinner than the model
bench's:

=================  =========================================  ==========================
Table              Logic bench                                Model bench
=================  =========================================  ==========================
line               8 bands x 5 vtunes                         the same, plus two bands
                                                              at -40 and 125 °C
steps              3 vtunes (0.1, 0.5 and 0.9 of vdd)         7 vtunes
leakage            3 vtunes (0.1, 0.6 and 0.9 of vdd)         4 vtunes
detector offset    bisected to 0.4 ps (4 runs)                0.1 ps (6 runs)
word alignment     deser4 bench, 9 cycles                     the same
refresh slot       div4 bench                                 the same
=================  =========================================  ==========================

Every band is needed, because the walk checks cross all eight, and the
word alignment and the refresh slot decide the loop's timing. On the model
bench's tables at tt, the share ratio that three step points give misses the
seven-point one by up to 11 % (up steps near 0.8 of vdd) and 3 % (down
steps), and three leakage points miss the fourth by 0.005 µV/ns. A loop
with steps 11 % off near the top of vtune still locks, walks and refreshes
as the circuit does, which is all that the checks judge. The cases
below are placed on that line table: the
operating band is the one whose d16 crosses T/2 at 2.0 GHz nearest the middle
of the logic's centre window, where the walk and re-centring aim,
and the ends of the bands are band 0 at the top of the table's vtune window
and band 7 at its bottom. Every register keeps its reset value unless the
case says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Check
     - Case and pass condition
   * - lock_from_slow_side, lock_from_fast_side
     - Preset band is the operating band, with the reference set so that
       d16 - T/2 at the middle of the centre window is +15 ps and -15 ps.
       Lock within 8000
       cycles, held for 2000 more with no error and a mean error within
       ±4 ps.
   * - walk_from_band_0, walk_from_band_7
     - 2.0 GHz from preset bands 0 and 7. The walk moves one band at a time
       in one direction, and the loop locks within one band of the
       operating band.
   * - reference_just_inside_band_0, _7
     - T/2 equal to d16 of band 0 (band 7) with vtune 5 % of vdd inside the
       top (bottom) of the table's window. Lock in band 0 (band 7).
   * - reference_1pct_inside_band_0, _7
     - T/2 1 % inside the shortest delay of band 0 (the longest of band 7).
       Lock in band 0 (band 7).
   * - reference_just_outside_band_0, _7
     - T/2 1 % beyond the shortest delay of band 0 (the longest of band 7).
       The error bit is set within 5000 cycles, the pump is off from then
       on, the error holds for 2000 more cycles and lock is never set.
   * - reference_above_every_band, _below_every_band
     - The same with T/2 20 % beyond the ends. ``unreachable_reference_ok``
       is 1 only if both pass.
   * - one_sided_up_word_after_frz_gives_one_refresh_up, _down
     - After lock the bench drives mixed words (``pd_a`` 0101, ``pd_b``
       1010), one all-0 word pair and mixed words again, then the same with
       an all-1 pair. Each one-sided pair must give exactly one refresh
       pulse of its own sign, one cycle wide, at the next edge, none of the
       other sign, and a precharge in the model in that cycle.
   * - register_N_reset_value, register_N_read_back
     - Every register read after reset against the register table of the
       dll_ctrl document (STATUS: band 3, no flag, PRESET or WALK). Then
       CTRL is written with enable 0 and a pattern in every field, the
       other registers with patterns, ID, DUTY and the read-only bits of
       STATUS with ones, and each register must read back its fields and
       nothing else.
   * - loss_of_lock_*
     - ``lol_hit`` is forced by the bench, not taken from the model's
       monitor. Trips in fast mode are not counted. Five single trips in
       lock count five and keep lock. Two in a row count two more, drop
       lock and frz, set the sticky flag and return to fast mode, after
       which the loop locks again and the flag and count clear when
       written. 65540 single trips leave the count at 65535.
   * - lock_point_beyond_rail_in_middle_band_*
     - A middle band and the next lighter one, BAND at the lighter. The
       reference puts T/2 halfway between the two bands' d16 at the preset
       level of vtune, where the walk judges them,
       so the walk ends in the middle band. When fast mode starts, T/2
       moves below that band's d16 at the top of the table's vtune window
       (a lock point beyond its top rail) and to where the lighter band
       locks between the bottom of the centre window and 0.7 of vdd, inside
       the duty window. Of the bands where this leaves at least 1 ps, the
       one with most room is taken. Fast mode must start in the middle band
       and the loop must lock as in the lock cases in the first lighter band
       whose lock point lies at or below the top of the centre window, since
       re-centring moves on in the direction of the rail step while the lock
       point lies above it. At tt with the centre window at 0.25 to 0.35 of
       vdd this is band 0 (logic bench, model): the walk ends in band 4, the
       rail steps to band 3 and re-centring takes the loop to band 0.
       Where no band leaves the room the check fails.

The bench prints ``failures`` (the failed checks), ``checks`` and
``unreachable_reference_ok``, and lists every check with pass or FAIL and its
figures on stderr. A case that fails stays listed. It ends with its wall and
CPU time, ``bench_seconds`` and ``bench_cpu_seconds`` (its own process and
every child it waited for).

Loop figures of the model bench
-------------------------------

The model bench calls ``damtap.closed_loop.model_bench_figures`` after its
own figures. Every run keeps the reset values of the registers unless it
says otherwise, so the windows are the product's.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Run
   * - lock_time_ns
     - The worse of two runs at 2.0 GHz, from the band nearest lock whose d16
       at the preset level of vtune, where the loop starts, lies 80 ps or
       more above T/2 and from the one 80 ps or
       more below, each written into BAND. Timed from the release of reset
       to the first cycle with ``lock``. Where no band lies 80 ps away on a
       side, the run starts from the end band of that side, and
       ``lock_time_least_start_error_ps`` gives the smaller start error.
       Where a side has no band at all (at ff every band is fast at
       2.0 GHz), one run serves, and ``lock_time_runs`` says so. The
       specification's row is judged at ss, and the figure is printed at
       every corner.
   * - drift_error_ps, drift_band_changes, drift_lock_losses
     - 80 °C ramps in 2 ms (a million logic cycles), each started 256 cycles
       after lock at its start temperature: -40 to 40 °C and back, 45 to
       125 °C and back, and 2.5 to 82.5 °C, at 2.0 GHz at every corner and
       also at 1.8 GHz at ff and 2.1 GHz at ss. The error of largest
       magnitude (at the last ref edge of each cycle) keeps its sign. Band
       changes and falls of ``lock`` are counted over all ramps, and a ramp
       that starts without lock counts one loss.
   * - model_ripple_pp_ps
     - Peak-to-peak error at every ref edge in lock, from 500 cycles after
       lock over 2500 cycles, which must hold ten refresh grants or more.
   * - model_bandwidth_mhz
     - Fast mode held through CTRL, walk off, in the operating band, with the
       reference set so that the loop settles at 77/256 and 179/256 of vdd
       (the centre window). After 2500 cycles T/2 steps by +10 ps and by
       -10 ps. t63 is the time until the error at the ref edges comes within
       1/e of the step about its level before the step, interpolated, and
       the figure is the largest 1/(2π t63) of the steps that settle.
       ``model_steps_unsettled`` counts those that never come within 1/e.

Results
-------

With the thinner table set, the logic bench at tt (``signoff sim``, model)
passed all 36 checks with ``unreachable_reference_ok = 1`` and
``reset_unknown_outputs = 0``, as it did on the full set just before. Every
case locked at the same time in the same band, and the mean errors in lock
moved by 0.03 to 0.04 ps, since the coarser bisection put the detector's
flip at -0.125 ps against -0.088 ps. The bench took 577 s of CPU and 382 s
of wall time, 347 s of it in the tables, against 697 s of CPU and 802 s of
wall time on the full set (a more loaded machine). That is still over the
budget's 6 core-minutes for this bench. The line table of every band takes
about 4 core-minutes and the deser4 deck about 2, and both set the loop that
the checks judge. The 15 cocotb runs (162914 logic
cycles in Icarus) took 35 s.

The figures below are model, from earlier runs outside CI on the shared
machine.
``damtap.tables.measure`` calls ``damtap.pump.step_sweep`` and
``leakage_sweep``, which are not in the project yet, so in these runs the
step and leakage decks of the pump bench (``benches/pump.py``) stood in for
them through a ``sitecustomize`` module on ``PYTHONPATH``, as the model bench's
own first run did. Everything else ran as committed, through ``signoff sim``
with a copy of the bench entries. In CI both benches fail at the table
measurement until those sweeps land.

The logic bench at tt (tables at 27 °C from its own run) passed 33 of its
34 checks and printed ``unreachable_reference_ok = 1`` and
``reset_unknown_outputs = 0``. The one failure is
``reference_just_inside_band_0``, which the design note on band 0's flat top
explains. The whole bench took 698 s of wall time and 737 s of CPU, 641 s of
the wall time in the tables with two ngspice processes, against a budget of
about 8 core-minutes. Its cocotb part (13 runs, 164788 logic cycles in two
Icarus processes) took 53 s. The two cases 1 % inside bands 0 and 7 were
added after that run and passed when the cocotb part ran again on the same
tables (36 checks, the same one failure, 169794 cycles in 29 s).

.. list-table:: Closed-loop cases of the logic bench at tt (model)
   :header-rows: 1
   :widths: 34 18 16 32

   * - Case
     - Reference (GHz)
     - Band at lock
     - Lock after reset release
   * - lock_from_slow_side (band 6, d16 15 ps above T/2)
     - 2.1422
     - 4
     - 804 ns
   * - lock_from_fast_side (band 6, d16 15 ps below T/2)
     - 1.8983
     - 7
     - 708 ns
   * - walk_from_band_0
     - 2.0
     - 7
     - 1284 ns, walk 0 to 7
   * - walk_from_band_7
     - 2.0
     - 6
     - 708 ns, walk 7 to 6
   * - reference_just_inside_band_0
     - 3.4432
     - 0
     - none, error after 256 rail cycles
   * - reference_1pct_inside_band_0
     - 3.4149
     - 0
     - 900 ns
   * - reference_just_inside_band_7
     - 1.5179
     - 7
     - 1092 ns
   * - reference_1pct_inside_band_7
     - 1.4811
     - 7
     - 1092 ns
   * - just outside 0 and 7, beyond every band
     - 3.4839, 1.4517, 4.1393, 1.1731
     - 0, 7, 0, 7
     - none, error at 932, 1028, 932 and 1028 ns, pump off

Band 0 reaches 3.4494 GHz and band 7 1.4664 GHz in the bench's own table,
as the line bench found. The mean error in lock over 2000 cycles lies
between -0.19 and -0.46 ps in every case that locks.

.. list-table:: Loop figures of the model bench
   :header-rows: 1
   :widths: 36 16 16 16

   * - Figure
     - tt
     - ss
     - ff
   * - lock_time_ns
     - 1284
     - 1092
     - 996
   * - lock_time_least_start_error_ps (d16 - T/2 at mid-vtune)
     - 11.9 (band 7)
     - 34.6 (band 0)
     - 84.2 (band 3, one run)
   * - model_ripple_pp_ps
     - 0.194
     - 0.229
     - 0.373
   * - model_bandwidth_mhz
     - 28.9
     - 30.5
     - 30.4
   * - model_steps_unsettled
     - 1
     - 1
     - 1
   * - drift_error_ps
     - +12.50
     - +31.2
     - +4.75
   * - drift_band_changes
     - 0
     - 0
     - 0
   * - drift_lock_losses
     - 0
     - 5
     - 0
   * - ramps (2 ms, 80 °C)
     - 5 at 2.0 GHz
     - 5 at 2.0 and 5 at 2.1 GHz
     - 5 at 2.0 and 5 at 1.8 GHz
   * - closed-loop part (s), in two Verilator processes
     - 136
     - 245
     - 251
   * - whole bench, wall and CPU (s)
     - 718, 1351
     - 849, 1586
     - 953, 1842

At tt no band lies 80 ps above T/2 at mid-vtune (band 7 is 11.9 ps above,
band 0 89.9 ps below), and at ss neither side has one (band 7 is 78.7 ps
above, band 0 34.6 ps below), so the runs start from the end bands and the
ss figure, which is the specification's row, does not come from an 80 ps
error. At ff every band is fast at 2.0 GHz and only the run from band 3
(84.2 ps below) was made. In that run the bench stopped the lock figures for
want of a second run and logged 996 ns, and the bench now prints the figure
from one run with ``lock_time_runs = 1``. The step that shortens T/2 by
10 ps from the top of the centre window never settles at any corner (design
note on that step), and the heating ramps miss the ±5 ps row at tt and ss
(design note on heating in lock). Two of the ss ramp runs never locked
before their ramp (design note on the walk ending above reach), and they
count as lock losses. The tt and ss columns were each run twice with the
same figures (the second ss run also printed ``lock_time_runs = 2``), and ff
once.

The closed loop is the bench's smaller cost. The tables take 558 to 580 s
of wall time with two ngspice processes, and the ten ramps at ss and ff
about 250 s of wall time in two processes (about 35 to 45 µs a logic cycle
in Verilator on the shared machine), so the bench is well over its budget of
6 core-minutes a corner. The ramps would come down most by stepping the
model for several logic cycles per wake of cocotb, which needs the word
and control exchange moved into the simulator (a DPI model of the loop, or
dll_ctrl translated to the model's own numba loop and checked against the
RTL), since cocotb's wake costs more than the model's cycle.
