The ripple run
==============

In lock the reservoirs are frozen, so the loop moves only by refresh
grants: dll_ctrl grants one precharge, one step, for each one-sided pair of
decision words (the ``dll_ctrl`` document, Drift tracking). The ripple in lock
is therefore the sawtooth of those steps against whatever drifts vtune,
plus the detector's dead zone, which the error crosses when the drift
changes sign. The product's leakage is far too small to show this in a
transistor run: it drifts vtune by under 1 µV/ns (the pump document,
Leakage in fine mode), and the acquisition run sees no grant at all in its
24 ns of lock. So the loop bench runs the ripple on a run of its own, with a
bench current on vtune that stands for leakage. The product has no such
current.

A ripple figure counts only over a window that holds at least three
refresh grants of each sign (the architecture, Budgets: Ripple). Without
them, or when the run loses lock, the bench prints no ``ripple_pp_ps`` and
says why (``damtap.ripple.RippleRefused``), so the ripple rows fail on the
missing figure while the bench's other rows still stand. A garbled record
or a failed run stops the bench.

Set-up
------

The ripple run fills the acquisition run's deck (``benches/loop.cir``) on
the same blocks: refbuf, bbpd, pulse_gen, pump and monitor as transistors,
the line, div4 and deser4 as the stand-ins fitted at the corner, and
dll_ctrl co-simulated with its shortest windows and the product's refresh
rule (REFRESH_WORDS 1, REFRESH_HOLD 2). It differs from the acquisition in
three ways:

* vtune starts at the lock point of the run's band, as in the step runs.
  No mode is held, so dll_ctrl goes from FAST to FINE and LOCK by itself.
  Fast mode starts at about 12 ns, as in the step runs, and at tt
  ``frz`` follows 8 ns later and ``lock`` 4 ns after that.
* The monitor stays a transistor block. In lock ``lol_hit`` acts, and two
  trips in a row would end lock.
* A current source ``iripple`` from ground to vtune, set in
  ``damtap.ripple.current_source``, sinks the current up to 70 ns and then
  sources it, with a 20 ps edge. The current is 80 nA times the corner's
  cap_scale. The steps and vtune's capacitance both scale with cap_scale,
  so the grants come at about the same interval at every corner. The
  design note on the ripple run's current gives the sizing.

The run is its own ngspice process in its own folder (``loop/ripple``) and
lasts 264 reference cycles (132 ns). It takes a slot as soon as the
acquisition run starts, ahead of the step runs, because it is the longest
run beside the acquisition. The two step runs then share the third slot
(the 10 ps step run document).

Figures
-------

The window runs from the rise of ``lock`` to the end of the run. Grants are
the rising edges of ``refresh_up`` and ``refresh_dn`` at mid-supply
(``damtap.ripple.grant_times``), each of which admits one precharge. The
ripple is the peak-to-peak error (n16 against ref at every ref edge) over
the window (``damtap.ripple.ripple_window``). ``damtap.ripple.transistor_figures``
fails the figure when lock is lost, when ``lol_hit`` rises after lock, or
when the window holds fewer than three grants of either sign. The current's
effect is read back as the median slope of vtune between grants, from 2.5 ns
after a grant to the next one, on each side of the switch, and printed
beside I/C, with C the fitted stand-in's vtune capacitance at the lock point
plus cint.

====================================  ====================================================
Figure                                Meaning
====================================  ====================================================
ripple_current_first_na               current into vtune up to the switch (negative, sunk)
ripple_current_second_na              current into vtune after the switch
ripple_switch_ns                      time of the switch
ripple_vtune_cap_ff                   C, cint plus the stand-in's vtune load at lock
ripple_drift_first_uv_per_ns          I/C of the first current
ripple_drift_*_measured_uv_per_ns     vtune slope between grants, before and after the switch
ripple_grants_up, ripple_grants_dn    grants of each sign in the window
ripple_grants_*_total                 grants of each sign over the whole run
ripple_window_ns                      length of the window
ripple_mean_ps                        mean error over the window
ripple_pp_ps                          the ripple, judged by the rows ripple and ripple_stretch
ripple_model_*                        the same current in the model (below)
lock_residual_pp_ps                   the acquisition's 32 reference cycles after lock
====================================  ====================================================

``lock_residual_pp_ps`` is the figure that the ripple rows judged before.
It holds no grant, so it shows only the fine-mode residual, and it is kept
for comparison.

Model side
----------

The model runs with the tables that the loop bench measures for its step
comparison. The drift I/C of the same current is added to the model's
leakage table at every vtune (``LoopModel.shift_leakage``). The model starts
at the same band and vtune, runs fast mode (``damtap.step.held_fast``) for
as many logic cycles as the transistor run spent between ``pump_en`` and
``frz``, and then fine mode under ``damtap.ripple.FineHeld``, which grants
refreshes by dll_ctrl's rule with REFRESH_WORDS and REFRESH_HOLD read from
the RTL's reset values. Fine mode runs 160 logic cycles with the sunk
current and 160 with the sourced one. The window is the whole of fine mode
and must hold at least ten grants of each sign. Grants and ripple are read
with ``closed_loop.refresh_pulses`` and ``closed_loop.ripple_pp_ps``, the
functions of the model bench's own ripple.

Note that the model's detectors have no duty error here, as in the step
comparison, so they leave no dead zone. The model therefore grants in lock
even with no current, about one refresh every three logic cycles of
alternating sign, and its ripple is set by the refresh steps alone.

Results
-------

In the CI run of revision 3178621 (``.ci/run`` in a fresh clone, schematic,
stand-ins fitted at the corner, switch at 70 ns, 264 reference cycles) the
ripple run gave:

====================================  ============  ============  ============
Figure                                tt            ss            ff
====================================  ============  ============  ============
current, first and second (nA)        -80, +80      -92, +92      -68, +68
vtune capacitance (fF)                1432          1612          1263
drift, I/C (µV/ns)                    -55.9         -57.1         -53.8
drift measured (µV/ns)                -55.0/+54.9   -54.3/+58.5   not read
lock after the release (ns)           22.9          23.0          22.9
grants in the window, up and down     3, 5          4, 5          0, 1 (refused)
``ripple_pp_ps``                      0.571         0.592         none
mean error over the window (ps)       -0.071        -0.033        not printed
model grants, up and down             47, 56        47, 56        47, 57
model ripple (ps)                     0.527         0.566         0.481
``lock_residual_pp_ps``               0.015         0.237         0.031
seconds a reference cycle             7.74          7.79          7.93
====================================  ============  ============  ============

At ff the error went from -0.12 ps at 20 ns to +0.50 ps at the switch and
back to -0.11 ps at 130 ns, and no run of one-sided words formed until one
down grant at 123.9 ns. The ff row of ``ripple`` stands in
``signoff/pending``. The current and the switch time must be set so that
the error leaves the dead zone at every corner, which has not been done
yet.

The runs before it, at tt on revision bfa035a (switch at 58 ns, 220
cycles) and at ss on revision 67e4378 (the same settings), are in the design
note on the ripple run's current. At ss the earlier switch left two up
grants, too few, so the switch moved to 70 ns.

At tt every up grant came with the error at +0.11 to +0.12 ps and every
down grant at -0.33 ps, so the error crossed a dead zone of about 0.44 ps
after the switch, which took 20 ns. The ripple is that dead zone with the
overshoot past each edge. The model, which has no dead zone, reads about
as much from the refresh steps of both signs, which alternate in it.

At ss the dead zone ran from +0.20 ps (down grants) to +0.76 ps (up
grants), and fast mode left the error in its middle, so the first up grant
came 22 ns after ``frz``. The error from lock to the end spanned 0.596 ps,
read by hand from the waves, which would miss the stretch row.

The ripple run took 6.36 s a reference cycle, 1399 s in all, and ran from
the end of the preparation (202 s) to near the end of the bench. It is now
the longest chain of the bench, ahead of the acquisition (144 cycles at
6.09 s). The bench took 1662 s of wall time and 3814 s of CPU (64
core-minutes), against 1412 s and 3179 s (53 core-minutes) at tt in the
last recorded run before it, at a similar load of 5 to 10 (design note on
the cost of the step runs). The machine ran other benches beside it at a
load of 5 to 9 throughout, so the two are not measured under the same
conditions. The two step runs, which now share one slot, took 4.66 and
5.02 s a reference cycle.
