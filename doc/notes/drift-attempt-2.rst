Second drift attempt: lock low in vtune
=======================================

The heating ramps in lock ran vtune into the flat top of the tuning curves
(see the notes on heating in lock and on tuning room). This attempt moved
the lock point down to 0.25 to 0.35 of vdd and resized the reservoirs so
that every fast-mode step stays within 0.08 to 0.35 ps there. It met every
drift row at tt, ss and ff, but it added two re-centring runs to each
acquisition, and the lock time at ss went from 1284 to 2052 ns against its
limit of 2000 ns. So the change is not in the design. The pump keeps its
2 fF reservoirs and dll_ctrl its centre window of 77 to 141.

What was tried
--------------

========================  ==============  ==================
Setting                   Design          Trial
========================  ==============  ==================
cup                       2 fF            1.4 fF
cdn                       2 fF            3.1 fF
cint                      1.35 pF         1.35 pF
DEFAULT_CENTRE_LOW        77 (0.30)       99 (0.39)
DEFAULT_CENTRE_HIGH       141 (0.55)      129 (0.50)
vtune at the window ends  0.30 to 0.55    0.25 to 0.35 of vdd
DUTY_WINDOW reset value   0x8D4D6080      0x81636080
========================  ==============  ==================

The centre window compares y, the share of up decisions, and fast mode
balances y (vdd - v) a_up = (1 - y) v a_dn, where a_up and a_dn are the
shares of the gap to the rail that one up or down event moves vtune by.
With s = v/vdd and r = a_dn/a_up, y = r s / ((1 - s) + r s). Near the
bottom of vtune a pair of equal reservoirs gives up steps three times the
down steps. At 0.25 of vdd at tt, 2 fF each gave 0.997 mV up and 0.316 mV
down (step sweep, schematic), 0.31 and 0.10 ps at the line's 0.31 ps/mV
there (fine-grid line table), too far apart for both to sit well inside
the budget at every corner. The trial's 1.4 fF and
3.1 fF moved vtune by 1.45e-3 of the gap to vdd an up event and 2.63e-3 of
vtune a down event (step sweep at tt from 0.105 to 0.315 V, schematic), so
r = 1.82, and the window of 0.39 to 0.50 in y held vtune at 0.25 to
0.35 of vdd. The benches turn dll_ctrl's window into vtune with
``damtap.top.centre_window``, which takes r from the reservoir values plus
0.5 fF of switch and wire load on each (1.89 for the trial, 1.82
measured).

Band coverage on paper
----------------------

The line tunes by a fixed delay a band, about 14.5 ps of d16 at 250 ps,
so a window must span a band step in d16 at every temperature, and the
line must still reach the 80 °C drift from every lock point in it.
``benches/centre_window.py`` checks both from line tables at -40, 27 and
125 °C for 1.8 to 2.1 GHz in 5 MHz steps, over the reach of the model's
table (0.1 to 0.9 of vdd). A band that locks outside the window in the
table below is band 7 below it or band 0 above it, where re-centring
cannot go further. Room is how far the line could still move the way the
ramp pushes it, at the end of the worst ramp (line tables of the model
bench runs below):

.. list-table::
   :header-rows: 1
   :widths: 8 30 31 31

   * - Corner
     - No band inside the window
     - Least room after heating
     - Least room after cooling
   * - tt
     - -40 to -30 °C, 1.80 to 1.84 GHz (band 7)
     - 2.1 % (-40 to 40 °C, 1.97 GHz, band 7)
     - 0.6 % (40 to -40 °C, 1.875 GHz, band 4)
   * - ss
     - 115 to 125 °C, 2.07 to 2.10 GHz (band 0)
     - -1.4 % (-40 to 40 °C, 1.815 GHz, band 7)
     - 0.7 % (40 to -40 °C, 1.88 GHz, band 2)
   * - ff
     - -40 to -5 °C, 1.80 to 1.905 GHz (band 7)
     - 5.1 % (-40 to 40 °C, 2.05 GHz, band 7)
     - 2.2 % (40 to -40 °C, 1.80 GHz, band 6)

With the design's window of 0.30 to 0.55 the same check leaves -5.8, -10.8
and -2.7 % after heating at tt, ss and ff (at tt from 2.5 to 82.5 °C at
2.025 GHz in band 7, the failure seen in CI), and 3.8, 4.0 and 5.1 % after
cooling. The window is squeezed from both sides: a band step, the heating
drift and the cooling drift together take nearly the whole reach of a band,
so at ss a heating ramp from -40 °C at 1.8 GHz still runs out by about
1.4 % on paper. The model bench ramps only 2.0 GHz at every corner, 2.1 GHz
at ss and 1.8 GHz at ff, so it does not see that case. Below 0.1 of vdd the
line still tunes (about 13 ps of d16 from 0.1 to 0.05 of vdd at tt,
fine-grid line tables of ``benches/line_window.py``), but the model holds
the line flat outside its table.

Results
-------

Model bench (``signoff sim signoff/damtap.toml model`` at each corner),
model on schematic tables, with the trial's values. The last column is the
design in the CI run of the README.

==============================  =========  =========  =========  =================
Figure                          tt         ss         ff         design (tt/ss/ff)
==============================  =========  =========  =========  =================
drift_error_ps                  -0.38      +0.54      -0.49      12.6/43.3/4.7
drift_band_changes              0          0          0          0/0/0
drift_lock_losses               0          0          0          0/1/0
lock_time_ns                    2436       2052       996        1668/1284/996
model_step_smallest_ps          0.130      0.130      0.137      0.073/0.061/0.081
model_step_largest_ps           0.260      0.252      0.288      0.288/0.275/0.316
model_bandwidth_mhz             19.8       21.3       22.2
model_ripple_pp_ps              0.35       0.38       0.35
model_steps_unsettled           0          0          0
==============================  =========  =========  =========  =================

The step table covers every band at -40, 27 and 125 °C over the trial's
window, so it also closes the cold-step shortfall of the design's window.
In every ramp the loop stayed in its band. vtune went no lower than
0.11 V, and no higher than 0.51 V (0.73 of vdd, at tt from -40 to 40 °C in
band 7), where the curve has begun to flatten.

The trial's step sweeps at 0.15, 0.25, 0.35 and 0.45 of vdd at each
corner's own temperature gave up steps of 0.85 to 0.57, 0.77 to 0.51 and
0.95 to 0.64 mV and down steps of 0.28 to 0.83, 0.26 to 0.76 and 0.31 to
0.90 mV at tt, ss and ff, with at least 11.0, 6.3 and 18.8 share time constants
inside the share window (6.7 with 2 fF at ss, from the pump netlist's
notes). At ff every band is fast at 2.0 GHz at mid-vtune, so the lock time
comes from one run, which walked to band 7 and could not re-centre further.

The pump tables (``benches/pump_tables.py``, schematic) at ss with the
trial's values read 0.133 to 0.277 ps over the window, 5.3 to 8.1 share
time constants from 0.15 to 0.6 of vdd, a refresh capacity 75 times the
worst leakage drift and 3.8 % of reservoir droop. With the design's values
at tt they read 0.091 to 0.279 ps over 0.30 to 0.55 of vdd.

Why the lock time grew
----------------------

The walk judges every band at mid-vtune, so it ends in a band whose lock
point lies near the middle of the supply. Each re-centring then costs a
whole fast-mode run of K windows, 192 logic cycles or 384 ns. The lock
points of neighbouring bands lay at 0.64, 0.49, 0.39 and 0.31 of vdd in the
lock runs at tt and ss, so the trial took three re-centring runs where the
design's window, by the lock times of the CI run, took one. At ss the run
from band 0 walked to band 3 and re-centred to 2, 1 and 0, locking after
2052 ns, and the run from band 7 locked after 1860 ns.

A lock point this low needs a cheaper way into the window before it can go
into the design. One way is a preset level near the middle of the window,
so that the walk itself ends in the right band. ``benches/preset_trial.py``
reruns the model bench's lock-time runs on its saved tables with the
trial's window written over the bus and the model's preset level changed
(model, dll_ctrl under cocotb). At mid-supply it gives the bench's own
figures again. At 0.3 of vdd it gives:

======  ==============================  ==============================
Corner  Preset at 0.5 of vdd (ns)       Preset at 0.3 of vdd (ns)
======  ==============================  ==============================
tt      1476 and 2436                   996 and 996
ss      1860 and 2052                   1284 and 612
ff      996                             996
======  ==============================  ==============================

The two figures are the runs from the slow and the fast side (ff has a
fast side only). Every run locked inside the window but one: at tt the run
from band 7 locked in band 3 at 0.23 of vdd, because y starts from DCTH
(0.50) and had not come down to the window's floor by the end of fast mode.

The pump's preset divider (two 30 kOhm halves) sets that level, and the
model takes it as vdd/2, so the divider, the model's preset level and the
drift and loop runs all have to follow before the trial's values can go
into the design. A re-centring that does not wait for K windows when y lies
far outside the window is another candidate, not tried.
