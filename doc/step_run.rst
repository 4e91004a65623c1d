The 10 ps step run
==================

The loop's bandwidth and its agreement with the model come from a reference
period step. The loop bench runs it twice beside its acquisition run, once
with the period 20 ps longer and once 20 ps shorter, so that T/2 moves by
10 ps and the loop sees a 10 ps phase error of either sign. Each step is its
own ngspice process in its own folder, on the same blocks as the settling
run: refbuf, bbpd, pulse_gen and pump as transistors with the monitor's
input gates as its load, the line, div4 and deser4 as the stand-ins fitted
at the corner, and dll_ctrl co-simulated. The bench never has more than
three ngspice runs at once: every run takes one of three slots, and the
model's table jobs hold one while they last. The acquisition run takes over
the slot of the stand-in's calibration, so no other run can start between
the two. The ripple run (the ripple run document), the longest beside the
acquisition, takes the next slot, and the two step runs share the third.

Set-up
------

A step run fills the acquisition run's deck (``benches/loop.cir``) with
four differences:

* The wrapper's ``hold_fast`` pin is tied to vdd, so dll_ctrl holds fast mode
  (CTRL.hold at FAST) and never sets ``frz``.
* vtune starts where the line table puts the lock in the run's band, not
  24 ps away from it. The band is the acquisition run's, chosen as the
  logic would settle (see below), and the calibrated stand-in balances
  there within its fit error (``line_fit_error_ps``).
* The reference is a PWL clock driver behind the same 100 ohm, with the
  same 12 ps edges. Its period is 500 ps up to the step and 500 ± 20 ps from
  then on.
* The monitor is replaced by ``monitor_load``. With fast mode held the logic
  never reaches lock, and outside lock dll_ctrl ignores ``lol_hit``, so the
  monitor's flops can change nothing in these runs. ``monitor_load`` keeps
  every gate that the monitor hangs on its clocks, n15, d17n and clk_logic, each
  driving the gate after it, and holds ``lol_hit`` low with a tie-off
  inverter. It has 36 devices against the monitor's 176.

The step is placed at a fixed div4 phase. div4 runs on refx, and the model
starts each logic cycle with the refx edge just before a rising clk_logic.
The first half period with the new length therefore ends on that refx edge,
at least 40 reference cycles into the run. Reset is released at 1 ns and
``pump_en`` rises about 12 ns in, so the loop has dithered about lock for
some 10 ns (five logic cycles) when the step comes. div4's stand-in
starts with both flops low and takes the refx rise at power-up as its first
edge, so that refx edge follows source fall 3, 7, 11 and so on. Each run
checks this on its own waveforms and prints ``step_*_div4_phase``, which
must be 0. The run goes on for 60 reference cycles (about 30 ns) after the
step, half again the longest settling seen so far (19.3 ns), so a settling
of up to about 28 ns is still read with settled cycles behind it. A
settling that the record cannot read fails the step ("the error has not
settled by the end of the record").

The step's start is the refx edge that ends the first new half period,
taken as the first ref edge with the new period less one new half period.
Times in both runs are counted from there.

Figures
-------

Errors are read at every ref edge (n16 against ref, positive when the line
is slow). Settling and t63 come from ``damtap.model.settling_ns`` and
``damtap.model.t63_ns``, the same functions for both runs. Settling is the
time until the error, averaged over the last four reference cycles at
every reference cycle, stays within 1 ps, with the last crossing
interpolated between cycles. t63 is the interpolated time until the error
falls to 10/e ps. Before either is taken, ``damtap.step.step_figures``
checks that the last eight errors before the step lie within 1.5 ps and
that the first error after it lies more than 5 ps away on the step's side.

========================================  ===========================================================
Figure                                    Meaning
========================================  ===========================================================
step_longer_settling_ns                   transistor run, period 520 ps after the step
step_shorter_settling_ns                  transistor run, period 480 ps after the step
step_*_t63_ns, step_*_bandwidth_mhz       t63 and 1/(2π t63) of each sign
bandwidth_mhz                             the higher of the two bandwidths
model_step_*_settling_ns                  the same steps in the model
settling_mismatch_pct                     the worse sign of 100 abs(t_model - t_transistor) / t_transistor
step_*_div4_phase                         refx edges between the step and its clk_logic edge, must be 0
step_*_fast_cycles                        logic cycles of fast mode before the step
step_run_band, step_run_vtune_mv          band and vtune that both runs start from
========================================  ===========================================================

Model side
----------

The loop bench measures the model's tables itself with
``damtap.tables.measure`` at the corner's own temperature only: the full
line table, the detector offset, the deser4 and div4 figures, and the step
and leakage sweeps. The line table is the one thing the bench has mostly
measured already, because the walk and the stand-in fit run the transistor
line band by band on the same vtune grid. So the bench puts the model's
line table together from those runs and one more run of the bands that are
still missing (four or five), and hands it to ``tables.measure`` as a
future. The transistor div4 and deser4 runs are those of the divider
stand-in fits, whose figures go to ``tables.measure`` as a second future
(``dividers``). The deser4 run is 15 reference cycles, two more than the
tables' own, so its load margin is the least over two more loads.

The step and leakage sweeps run only where the step runs can take vtune.
The bench finds the vtune range over which the band's d16 lies within
20 ps of T/2 (twice the step) and sweeps the points of the usual grids
(``tables.STEP_VTUNE_SHARES`` and ``LEAKAGE_VTUNE_SHARES``) from the one
at or below that range to the one at or above it, usually three of seven
and three of four. The model interpolates linearly between points and
holds the end values, so between those ends it reads exactly what it would
read from the full sweeps. Each model step run checks that its vtune stayed
inside that range and fails if it did not. The bench prints the shares as
``model_step_shares`` and ``model_leakage_shares``. The table jobs start on
one worker once the walk has chosen the band. A table that cannot be
measured fails the bench after it has printed every other figure.

The model starts in the same band at the same vtune and runs as many logic
cycles of fast mode as the transistor run did between ``pump_en`` and the
step. It then takes the new period from the next logic cycle on, which is
the same div4 phase. In these runs the logic only holds fast mode, so the
model is driven by ``damtap.step.held_fast``, a controller that returns
dll_ctrl's outputs in its held fast mode (band fixed, ``pump_en`` high,
``preset``, ``frz`` and both refreshes low) whatever the words say. The full
logic under cocotb is not needed for a held mode.

Operating point
---------------

The acquisition, step and cycles runs start in the band that the logic
settles on at the corner (``damtap.top.find_band``). The walk goes from
band 3 to the first band that reaches T/2, and the band then steps towards
the middle of dll_ctrl's centre window (centre low and centre high, 77/256
and 179/256 of vdd at reset) for as long as the next band locks nearer that
middle. When no band locks inside the window the bench keeps the band that
locks nearest its middle, prints ``band_in_centre_window = 0`` and says so on
its error output. The bench prints the band and the lock vtune as a share
of vdd (``vtune_lock_share``).

Start of the acquisition run
----------------------------

The acquisition run checks that the loop starts at least 20 ps from lock.
It reads that error at the first ref edge after ``pump_en`` rises with the
band bits at the run's band, which is the error the loop starts to correct.
Before that edge dll_ctrl is in reset or still holds its reset band, and in
the full transistor deck vtune also moves at power-up, so an error read
earlier is not the loop's. The run prints it as ``start_error_ps``, with
``start_time_ns`` counted from the release of reset.

Results
-------

The loop bench at tt, ss and ff (schematic, stand-ins fitted at each
corner) chose band 4, 0 and 7 and ran both steps from the table's lock
point in that band beside the acquisition run. The model's tables swept
the step points at 0.2, 0.35 and 0.5 of vdd and the leakage points at 0.1,
0.35 and 0.6 at every corner.

=================================  =============  =============  =============
Figure                             tt             ss             ff
=================================  =============  =============  =============
band, lock vtune (mV)              4, 221.6       0, 210.4       7, 238.4
settling, longer / shorter (ns)    17.79 / 14.05  15.86 / 12.35  18.77 / 15.50
t63, longer / shorter (ns)         11.98 / 9.13   10.72 / 7.96   12.66 / 10.15
model settling (ns)                16.52 / 12.81  14.76 / 11.90  16.96 / 13.19
``bandwidth_mhz``                  17.44          19.98          15.67
``settling_mismatch_pct``          8.83           6.91           14.92
div4 phase, fast-mode cycles       0, 5           0, 5           0, 5
=================================  =============  =============  =============

At tt and ss every figure is the same as in the CI run of revision
99a554a, which ran the monitor in the step runs and a record of 88 cycles
(settling 17.790 against 17.788 ns at tt). At ff the transistor steps
settled 0.57 ns sooner and 0.44 ns later than in that run (19.34 and
15.06 ns), because one fast-mode decision before the step went the other
way (see the design note on the cost of the step runs), so the bandwidth
read 15.67 against 16.38 MHz and the agreement 14.92 against 12.44 %. The
bandwidth comes from the shorter period at every corner. In every run the error falls along a straight line, as a
bang-bang loop slews, so t63 measures the slew rate rather than a time
constant.

An earlier trial at tt, with band 6 chosen by an older rule (lock at
343.1 mV), had the model settle in 21.37 ns on the shorter period, the
longest settling read so far. The 60-cycle record still reads that with
about 8 ns of settled cycles behind it.

Step an event against the cycles run
------------------------------------

The stand-in line loads vtune with the capacitance measured on the
transistor line, so a share should move vtune by the same amount in the
settling run as in the cycles run of the whole transistor deck. The two
runs share events at no common vtune: the settling run slews up from
about 0.21 of vdd and dithers at its lock point, while the cycles run starts
next to the balance point that its own search finds. Both benches therefore
state the step at one vtune, the middle of dll_ctrl's centre window (0.30 of
vdd), with ``damtap.loop.share_events`` and ``damtap.loop.common_step``:

* Every whole share is read from 5 ps before it opens to 5 ps before the
  next share of either kind opens, as in the cycles bench (see the design
  note on reading the event step). The settling run takes the events of
  fast mode, from the band bits reading the run's band to ``frz``. The
  cycles run takes every event after its first reference cycle.
* An up share moves vtune by (vdd - v)·cup/(cup + C) and a down share by
  v·cdn/(cdn + C), with v the level just before it and C everything on
  vtune. So each event gives its share ratio from its own v, and the mean
  ratio of each sign is taken to the common vtune.
* The step in ps is the step in mV times the gain of the band's d16 curve
  at the common vtune, from the monotone cubic through the line table as in
  the pump's step table. The cycles bench uses the transistor line's curve
  from its band walk. The settling run runs its calibrated stand-in on the
  same vtune grid and uses the stand-in's own curve.

======================  ====================================================
Figure                  Meaning
======================  ====================================================
common_step_vtune_mv    the common vtune, the middle of the centre window
common_step_up_mv       up step an event at that vtune
common_step_dn_mv       down step an event at that vtune
common_step_up_ps       up step in ps of d16 through the run's own line
common_step_dn_ps       down step in ps of d16 through the run's own line
common_step_gain\_...   gain of the run's own line at that vtune (ps/mV)
common_step_*_events    events of each sign that the figure uses
======================  ====================================================

The benches share no results, so the agreement itself is read by hand from
the two benches' figures. Both functions were applied to the waveforms that
the CI run of revision 99a554a left at each corner (schematic, the
settling run with its stand-ins fitted at the corner, the cycles run on the
whole transistor deck), with the line curves re-read from the line runs of
that CI run and the stand-in's from the last round of its calibration:

=============================  ============  ============  ============
Figure                         tt            ss            ff
=============================  ============  ============  ============
band                           4             0             7
common vtune (mV)              209.5         199.1         220.0
settling run, up (mV / ps)     0.659/0.177   0.612/0.197   0.705/0.169
cycles run, up (mV / ps)       0.662/0.180   0.604/0.199   0.704/0.170
settling run, down (mV / ps)   0.502/0.135   0.439/0.142   0.524/0.126
cycles run, down (mV / ps)     0.501/0.136   0.440/0.145   0.505/0.122
settling over cycles, up       -0.4 %        +1.3 %        +0.2 %
settling over cycles, down     +0.3 %        -0.1 %        +3.7 %
events, settling run (up, dn)  115, 13       110, 18       126, 18
events, cycles run (up, dn)    12, 6         12, 6         12, 6
=============================  ============  ============  ============

The ratios in the table are in mV. In ps they read -1.9 and -1.2 % at tt,
-0.8 and -2.2 % at ss and -0.5 and +3.0 % at ff, since the stand-in's gain at the
common vtune lies 0.7 to 2.1 % under the transistor line's. Both runs agree
well within the 10 % that the design review asks for, at every corner.

The cycles bench was then run with these figures at each corner, with its
balance probes one at a time (cycles bench, schematic). Its runs started
within 1.7 mV of the CI run's and read 0.664/0.505, 0.604/0.441 and
0.708/0.507 mV up/down at tt, ss and ff, within 0.9 % of the figures above,
so against those runs the settling run reads -0.6 and -0.6 % at tt, +1.3
and -0.4 % at ss and -0.4 and +3.3 % at ff.

The events lie in different places. In the settling run the up events span
the slew, 148 to 222 mV at tt, and the down events all come in the dither
near lock, 220 to 222 mV at tt, 208 to 209 mV at ss and 238 to 240 mV at ff.
The cycles run's events lie 232 to 238, 215 to 219 and 254 to 260 mV at
tt, ss and ff. One event at a time reads less cleanly than the means: the
readings alternate from half period to half period, by about ±9 % for the
up events of the slew at tt and by up to ±25 % in the dither at ss, and the
first event of the settling run at tt reads a quarter of the others.
The readings of consecutive events telescope, since each ends where the
next begins, so the alternation only moves part of a step from one event
to its neighbour, and over a run of events of one sign the mean holds. We
take it to be the kick of the share switches on vtune, which the reading
points meet differently in the two half periods. In the dither, where up
and down events alternate, some of it can move between the signs, so a
mean from dither events alone, as the settling run's down step, may be off
by a few per cent. The reading has not been moved to take this out.
