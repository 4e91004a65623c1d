Cost of the step runs and the model tables in the loop bench
============================================================

In the CI run of revision 99a554a the loop bench took 4947, 4652 and 5604 s
of CPU at tt, ss and ff (``bench_cpu_seconds``, schematic, at a load of 11
to 18 processes on 8 cores), 78 to 93 core-minutes against the 45 aimed
for. About 65 % of the bench's transistor cycles were the two 10 ps step
runs (133 reference cycles each, beside 144 of acquisition), and the
model's tables held one of the bench's three ngspice slots for about 700 s.
The acquisition run is unchanged. What was cut is below, with why each cut
leaves the figures as they were.

Monitor in the step runs
------------------------

The step runs hold fast mode (CTRL.hold at FAST), so dll_ctrl never leaves
FAST for FINE or LOCK. ``lol_trip`` is ``state == STATE_LOCK && lol_hit``,
and both the sticky bit and the loss-of-lock count go through it, so in
these runs ``lol_hit`` cannot act. The monitor (178 of the deck's 646
BSIM-CMG devices) was therefore only a load. The step runs now use
``monitor_load`` in its place, which keeps the same standard gate on every
net that the monitor reads (three on ref_rm, one each on n15 and d17n,
three on clk_logic), each driving the gate that follows it, and ties
``lol_hit`` low with an inverter. 40 devices remain. The acquisition run
keeps the monitor.

To show that nothing the detector and pump see has moved, the tt step deck
of the CI run (longer period, band 4) was run for 26 ns both ways, which
takes in the reset, the start of fast mode at 11.9 ns, the step at 21.9 ns
and eight reference cycles after it. Against the run with the monitor, the
run with ``monitor_load`` moved the edges by at most:

====================  ======  ====================
Net                   Edges   Largest move (ps)
====================  ======  ====================
ref_rm                103     0.011
ref, refx             207     0.004
n16                   103     0.006
upx                   34      0.005
dn                    80      0.018
error n16 - ref       52      0.004
====================  ======  ====================

The early_a and early_b decisions were the same at all 52 ref edges, and
vtune agreed within 0.03 uV at every ref edge. The two runs took 408.6 s
and 335.1 s of user time, side by side on the shared machine, so the
monitor was about 18 % of a step run's cost.

Record after the step
---------------------

The record went on for 88 reference cycles (44 ns) after the step. In the CI
run the transistor steps settled in 12.4 to 19.3 ns and the model's in 11.9
to 17.0 ns at tt, ss and ff. The record now goes on for 60 cycles, which is
29.0 ns after the step for the shorter period and 31.5 ns for the longer,
half again the longest settling. Settling, t63 and the first error of all
six CI transistor records were recomputed from their waveforms cut where a
60-cycle run ends, and came out the same to the printed digit (for example
19.335 and 13.188 ns at ff, longer period). After settling the error
stayed within 0.56 ps in every record. A later settling fails the step
rather than reading short. With the five logic cycles of fast mode before
the step (see the note on the step runs' lead-in) a step run is now 105
reference cycles instead of 133.

The lead-in before the step is 43 reference cycles. Reset is released at
1 ns, and ``pump_en`` rises at 11.9 ns at every corner, on the sixth
clk_logic edge after the release: two for the co-simulation wrapper's reset
synchroniser, one for its write of the band, one for the write of CTRL,
one for IDLE to PRESET and one for PRESET to FAST. The walk is already off
and the preset lasts no cycle in the wrapper, and a held mode cannot skip
the bus writes, so neither CTRL.hold nor a CTRL setting of the walk
shortens this. Only a change of the wrapper, which the acquisition run
shares, would, and by one or two logic cycles (4 to 8 of the 105). It was
not made. The five cycles of fast mode are needed at ss.

Model tables
------------

The model's step in fast mode reads the line table of its band, the
detector offset, the deser4 word lag, the div4 check and the step and
leakage tables near its own vtune.

* The divider stand-in fits had already run the transistor div4 deck and
  a 15-cycle deser4 deck, and ``tables.measure`` ran both again (a 13-cycle
  deser4). The bench now runs them once and passes their figures to
  ``tables.measure`` through a new ``dividers`` keyword (a future, like
  ``line_table``). The model reads the div4 check and the sign of the
  deser4 load margin, which the longer run takes over two more loads.
* The step and leakage sweeps now cover only the vtune over which the
  band's d16 lies within 20 ps of T/2, taken from the walk's curve, from the
  grid point at or below that range to the one at or above it. The model
  interpolates linearly and holds its end values, so within those ends the
  tables read exactly as the full sweeps would, and every model step run
  fails if its vtune leaves that range. This is usually three step points
  of seven and three leakage points of four.
* The table jobs start once the walk has chosen the band, on one worker as
  before. The line table of the missing bands is put together as soon as
  its run ends rather than after the calibration.

``tables.measure`` gained the ``dividers`` keyword only, and its defaults
are unchanged, so the model bench measures as before. A missing or failed
divider future, or one without both blocks, fails the tables and so the
bench.

Preparation
-----------

The stand-in calibration now keeps its slot for the acquisition run, so
no other job can start between the two. In the CI run at tt the
acquisition waited 26 s for a slot that the model's line run held. The
step runs and the transistor step check take the slots that the tables
and the model's line run leave.
