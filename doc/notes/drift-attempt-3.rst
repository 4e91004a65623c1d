Third drift attempt: lock low in vtune with a low preset
=========================================================

This attempt met every drift row and the lock time at ss, and it is in the
design: 1.4 and 3.1 fF reservoirs, a preset divider of 54k over 21.5k and
dll_ctrl's centre window at 99 to 129. Its first logic bench run failed
three checks whose cases were still placed for a lock point near
mid-vtune. The cases were placed again for the design's centre window and
preset, as the last section describes, and the model now takes the preset
level from the divider in the pump netlist.

The second attempt held the drift rows with the loop locked at 0.25 to
0.35 of vdd, but the lock time at ss grew to 2052 ns against 2000, because
the walk judged every band at mid-supply and then needed up to three
re-centring runs to reach the low window (see the note on the second drift
attempt). This attempt takes the same reservoirs and centre window and
moves the preset level to 0.30 of vdd, the middle of the window, so that
the walk itself ends near the band that locks there.

What was tried
--------------

========================  ==================  ==================
Setting                   Before              This attempt
========================  ==================  ==================
cup                       2 fF                1.4 fF
cdn                       2 fF                3.1 fF
cint                      1.35 pF             1.35 pF
preset divider            30k over 30k        54k over 21.5k
preset level at tt        0.50 of vdd         0.30 of vdd
DEFAULT_CENTRE_LOW        77 (0.30)           99 (0.39)
DEFAULT_CENTRE_HIGH       141 (0.55)          129 (0.50)
vtune at the window ends  0.30 to 0.55        0.25 to 0.35 of vdd
DUTY_WINDOW reset value   0x8D4D6080          0x81636080
========================  ==================  ==================

The header and the footer of the divider were taken as 3.8 kOhm each at
first, which with 54k over 21k should have given 0.300 of vdd. The preset
run read 0.295 of vdd at tt and ss. The same run on the old divider read
0.5005 of vdd at tt, and both readings fit about 2.8 kOhm for each device,
so the bottom resistor went to 21.5k. The resistors make 15.2 kOhm in
parallel against 15 kOhm before.

The model took the preset level as vdd/2. It now computes it from the
divider's resistors in the pump netlist, scaled by res_scale, with 2.8 kOhm
for each of the header and the footer (``damtap.tables.preset_level``).
For the trial's divider that gives 0.300, 0.298 and 0.302 of vdd at tt, ss
and ff, and for the present one vdd/2 at every corner. The pump bench's
preset run now reports its error against that level. This part stays in
the design.

Preset run
----------

The preset run pulls vtune from 0.1 V with every pump switch held off and
reads the level after 150 ns and the time to 63 % of the way. The pump
bench's own run starts with ``uic``, and at ff (-40 °C) with the trial's
divider it stopped at 6.4 ps with "timestep too small" on ``up_b`` (the
present divider was not run that way at ff). These figures come from a
copy of that deck started from an operating point with vtune held by ``.ic`` (schematic,
one run a corner). That operating point failed at ff as well, with a
singular matrix at the inner drain of the down share switch, until
``rshunt=1e12`` was added. The tt and ss readings were the same with and
without it to the last printed digit.

===================================  =======  =======  =======
Figure                               tt       ss       ff
===================================  =======  =======  =======
preset level (share of vdd)          0.2992   0.2988   0.2988
preset level (mV)                    209.4    198.7    219.6
time constant (ns)                   26.8     36.4     25.2
level after 64 ns (share of vdd)     0.285    0.274    0.291
old divider, level (share of vdd)    0.5005            0.5029
old divider, time constant (ns)      26.4              21.1
===================================  =======  =======  =======

64 ns is the default preset pulse of 32 logic cycles. The time constant
is where it was with the old divider at tt and 20 % longer at ff (-40 °C).
The pump document gives 36 ns at ss for the old divider. The model's
time constant (15 kOhm times cint, 20.3 ns at tt and 26.8 ns at ss) is
about a quarter shorter than the circuit's, before and after this change.

Results
-------

Model bench (``signoff sim signoff/damtap.toml model`` at each corner),
model on schematic tables, with this attempt's values. The last column is
the second attempt, with the preset at mid-supply.

==============================  =========  =========  =========  ====================
Figure                          tt         ss         ff         second (tt/ss/ff)
==============================  =========  =========  =========  ====================
lock_time_ns                    996        1284       996        2436/2052/996
drift_error_ps                  -0.45      +0.54      -0.49      -0.38/+0.54/-0.49
drift_band_changes              0          0          0          0/0/0
drift_lock_losses               0          0          0          0/0/0
model_step_smallest_ps          0.131      0.131      0.137      0.130/0.130/0.137
model_step_largest_ps           0.261      0.252      0.289      0.260/0.252/0.288
model_bandwidth_mhz             19.5       21.8       22.2       19.8/21.3/22.2
model_ripple_pp_ps              0.38       0.38       0.37       0.35/0.38/0.35
model_steps_unsettled           0          0          0          0/0/0
==============================  =========  =========  =========  ====================

At ss the run from band 7 locked in band 0 after 1284 ns and the run from
band 0 after 612 ns, as the preset trial on the second attempt's tables had
predicted. At tt both runs locked after 996 ns, the one from band 7 in band
3 and the one from band 0 in band 4. In every ramp the loop stayed in its
band, with vtune between 0.077 V (ss, 40 to -40 °C at 2.1 GHz) and 0.371 V
(tt, -40 to 40 °C at 2.0 GHz). At ff the one lock-time run (fast side)
locked after 996 ns, as in the second attempt.

Loop bench at tt (``signoff sim signoff/damtap.toml loop --corner tt``,
transistor deck against the model, with the loop bench of the settling-run
cost note): locked 1, lock_time_ns 46.92, ripple_pp_ps 0.013, bandwidth_mhz
17.44, settling_mismatch_pct 8.83, step_check_mismatch_pct 1.46, band 4 with
band_in_centre_window 1 and vtune_lock_share 0.317, start_error_ps 21.27.
Every row of the bench was met. The settling run holds the walk off and
presets no cycle, so it does not see the preset level.

Logic bench (``signoff sim signoff/damtap.toml logic``, dll_ctrl in Icarus
under cocotb on the model's tables at tt): reset_unknown_outputs 0,
unreachable_reference_ok 1, DUTY_WINDOW read 0x81636080 at reset, and 3
failures out of 37 checks:

======================================  ==========================================
Check                                   Seen
======================================  ==========================================
walk_from_band_0_locks                  walk 0 to 4, lock at 996 ns in band 4,
                                        expected 5, 6 or 7
walk_from_band_7_locks                  walk 7 to 3, lock at 996 ns in band 3,
                                        expected 5, 6 or 7
lock_point_beyond_rail_in_middle_band   case not built: no middle band has a lock
                                        point beyond its top rail that the lighter
                                        band reaches inside the centre window
======================================  ==========================================

Cycles bench at tt (``signoff sim signoff/damtap.toml cycles --corner tt``,
whole transistor deck): correction_ok 1, static_error_ps -0.203,
spacing_error_max_ps 0.496. Its rows were met.

How the logic bench was mended
------------------------------

The drift rows held with no band change and no loss of lock, and the lock
time at ss came down from 2052 to 1284 ns, so the low preset did what it
was meant to. The three logic bench failures came from where the checks
placed their cases, not from the logic:

- The walk checks expected lock within one band of the band whose d16
  crosses T/2 nearest mid-vtune. The walk now judges bands at 0.30 of vdd
  and re-centring aims at the middle of the centre window, so the operating
  band of the checks is now the band that crosses T/2 nearest that middle
  (``closed_loop.operating_band`` with a target vtune). Both walks then
  passed, locking in bands 4 and 3 at tt.
- The beyond-rail case looked for a lighter band that locks inside the
  centre window, which a window ending at 0.35 of vdd never offers, and it
  placed its walk at mid-vtune. It now places the walk at the preset level
  and lets the lighter band lock anywhere up to 0.7 of vdd, where y stays
  inside the duty window. Re-centring then moves on lighter while the lock
  point lies above the centre window, so the check expects the first
  lighter band whose lock point lies at or below the window's top. At tt
  the walk ends in band 4, the rail steps to band 3 and re-centring takes
  the loop to band 0 (logic bench, model). The pass condition is unchanged
  otherwise.

The model bench's lock-time runs chose their start bands by the phase
error at mid-vtune. They now take it at the preset level, where the loop
starts. A band reads slower at 0.30 of vdd than at mid-vtune, so the
slow-side start is at least as far from lock as before. The figures above
come from the runs with the mid-vtune choice; the whole CI run gives those
of every bench with this design and rule.
