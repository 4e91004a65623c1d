Doubled wire load
=================

No block of Damtap is drawn, so the wire is an estimate: 0.15 fF on every
net. ``make doubled-wire`` runs every bench and row of the sign-off run once
more with 0.30 fF on every net, the corners otherwise unchanged. It was run
once on revision 3322a5c (schematic), two benches at once on three cores
shared with other work, and took 4829 s. Every bench ran at every corner,
and the run ended SIGNOFF FAIL with 8 of 31 rows passed. The rows of the
slow-cold line crossing came later and were not in this run.

signoff keeps no figure of a bench that exits with a failure, so
``build/signoff/damtap_doubled_wire/spec/values.csv`` holds only the line,
refresh, skew and logic rows and the cycles row at tt. The loop and model
benches at tt and ss, the loop bench at ff and the cycles bench at ss
stopped on a reading, most of them after they had printed their main
figures, and a row that has no figure at one corner keeps none at the
others. The figures below come from the command logs in the same folder.

Detector offset
---------------

Most of what fails comes from one change. The detector's flip skew, the
data-edge time at which its decision flips, read by the model's tables and
the settling run's preparation, moves from about -0.1 to +0.2 ps at 0.15 fF
(the model document's table) to -1.22, -1.28 and -0.90 ps at tt, ss and ff.
The loop parks where the detector flips, so the balance point of the cycles
run moves with it, to -1.22 ps at tt and -0.88 ps at ff, and the settling
run's mean error in lock to -1.24, -1.36 and -0.70 ps. That is still well
inside the ±4 ps of the static-error row, but three measurements were built
for a loop that parks near zero:

- The wrap spacings carry the static error (the architecture, Timing of the
  taps), so the worst spacing without mismatch reads 1.47 ps at tt and
  1.15 ps at ff against the project's 1 ps row. Every spacing away from the
  wraps stays within 0.2 ps of T/32.
- The settling of the 10 ps step counts from the error's four-cycle average
  staying within 1 ps of zero. At tt and ss the loop settles about 1.2 ps
  from zero, so neither step run nor the model's own step ever settles, and
  the step runs, the bandwidth, the model agreement and the model bench stop
  there. At ff the offset is 0.7 ps in the settling run and 0.9 ps in the
  model, so the model's average keeps leaving the band and its settling after
  the shorter period reads 24.6 ns against 11.2 ns on transistors (119 %).
  The t63 of the same runs differ by 10 and 16 %.

Which nets of the detector's path take the extra delay was not traced.

Rows that fail at 0.30 fF
-------------------------

"not kept" marks a figure that the bench printed and signoff did not keep,
because the bench then stopped or the row had no figure at another corner.
Of these, values.csv keeps only the cycles run's 1 at tt (row cycles_tt).

=========================== ================ ================ ================ ==========================================
Row (limit)                 tt               ss               ff               Cause
=========================== ================ ================ ================ ==========================================
lock_tt, lock_corners (1)   1, not kept      1, not kept      1, not kept      the loop bench stops on its step runs
ripple (≤ 1 ps)             0.665, not kept  0.500, not kept  none             the same; at ff 2 up and 2 down grants,
                                                                               too few, as at 0.15 fF
bandwidth (≤ 50 MHz)        none             none             23.2, not kept   step runs never settle within 1 ps of zero
model_agreement (≤ 20 %)    none             none             119.3, not kept  the same, the model's error near -1 ps
cycles_corners,             1, -1.284,       none             1, -0.847,       at ss the cycles bench stopped on a down
static_error (1, ±4 ps)     not kept                          not kept         share that raised vtune (below)
lock_time (≤ 2000 ns, ss)                    none                              the model bench stops at its own step
drift_error (±5 ps),        none             none             -1.28, 0, 0,     settling at tt and ss, before the closed
drift_band_changes,                                           not kept         loop; at ff it ends, but the rows have no
drift_lock_losses (0)                                                          figure at tt and ss
logic_bench (0)             1 failure                                          reference just inside band 0 (3.319 GHz)
                                                                               did not lock in 8000 cycles
spacing_nominal (≤ 1 ps)    1.473, not kept  none             1.152, not kept  detector offset at the wraps
=========================== ================ ================ ================ ==========================================

The logic bench runs the model on tables measured at tt with the doubled
wire. Its case just inside band 0 leaves the band 0.44 ps of reach in T/2
(3.319 against 3.329 GHz), less than the 1.2 ps detector offset, which
moves the lock point the same way, so the loop likely cannot reach it.
The case 1 % inside band 0 and every case at band 7 lock. This was not
confirmed by another run.

The rows whose bench is not built fail here as at 0.15 fF (spacing_3sigma,
monitor_floor, monitor_ceiling, power, jitter_stretch and the flow rows), and
the stretch ripple of 0.5 ps is missed at tt. The loop bench at ss also
stopped on its step readings: in the last fast-mode cycles before frz, with
vtune near 246 mV, the second down share of each pair moved vtune up by 2 to
8 µV, and the readings require every share in fast mode to move vtune its
own way.

At ss the cycles bench stopped while reading its common step, because one
down share raised vtune by 0.07 mV, so it printed none of its figures.
Read from its waves with the bench's own functions, outside the bench, the ten cycles
give a static error of -1.31 ps and a worst spacing of 1.27 ps, and the
correction check fails: in half periods 11 and 17 the pump moved vtune
against the decision, and in 12, 14 and 16 the share moved it by 0.01 mV or
less against about 0.55 mV. These are half periods near the balance point,
where the decisions change, the pattern of the design note on the late
decision that cuts the precharge, which may be back at ss with the doubled
wire. This was not traced further.

Rows that hold
--------------

The line keeps its coverage with room (lowest reference 1.436, 1.165 and
1.657 GHz, highest 3.293, 2.419 and 4.371 GHz, least overlap 87.7 to
88.0 %), and the settling run locks at every corner (42.9, 51.0 and 46.9 ns
after the reset release, in bands 3, 0 and 6). The ripple run meets its
1 ps at tt and ss, and the bandwidth at ff is 23.2 MHz.

Run of revision c237247
-----------------------

``make doubled-wire`` ran again on revision c237247, the first revision
whose sign-off configuration holds every bench but the flow, power and
jitter benches, so that its figures and the CI run of the same revision
give the datasheet's margins table. It ran eight benches at once on 8
cores, for 6396 s, beside the OpenROAD flow of the logic on two threads
and, for its last 48 minutes, the CI run of the same revision. It ended SIGNOFF FAIL,
which is the picture of revision 3322a5c with three changes: the line
mismatch bench ran ten seeds, the monitor bench ran, and the loop bench's
ripple run gave figures. All figures are from the schematic at 0.30 fF.

- Met at every corner: the line's range, overlap and slow-cold rows, the
  cycles run's count and sign and its static error (-1.14, -1.16 and
  -0.87 ps at tt, ss and ff), the refresh, skew and reset rows, and the
  monitor's quiet holds at tt.
- Missed: the spacing under mismatch (14.56, 13.79 and 14.53 ps over ten
  seeds, against 14.41 ps at tt at 0.15 fF), the nominal spacing of the
  cycles run (1.17, 1.21 and 1.30 ps at tt, ss and ff, the wraps carrying
  the static error as before), and one case of the logic bench
  (reference_just_inside_band_0 did not lock in 8000 cycles).
- Without a figure: the loop and model rows. The loop locked at every
  corner (mean error in lock -0.90, -1.42 and -0.66 ps), but at tt neither
  step run found the loop within 1.5 ps of zero before its step, at ss the
  settling run's pump steps showed a share that moved vtune against its
  sign (the race of the design review, R35), and at ff the common step
  showed the same on an up share. The model bench at tt and ss stopped
  because the model's step never settled within 1 ps of zero, and at ff it
  gave a lock time of 1284 ns and a drift error of -1.26 ps.
- The monitor bench gave a floor and ceiling of 12.26 and 20.90 ps at tt
  and 12.11 and 20.68 ps at ff, and stopped at ss on a window flip-flop
  that hung metastable in a flip run (design note on the metastable read in
  the flip runs). The bench was mended on revision 9325d6a, and its ss run
  at 0.30 fF on that revision gave 11.19 and 21.59 ps, with both fixed runs
  agreeing. The doubled wire moves the kept draw's slow side at 1.8 GHz
  from +22.82 to +21.43 ps at ss, so the ceiling that misses at 0.15 fF is
  met there.

Run of revision bd45efa
-----------------------

``make doubled-wire`` ran once more on revision bd45efa, whose CI run gives
the README's figures, so that the datasheet's two wire loads come from one
revision. It ran eight benches at once on 8 cores, beside the end of that
CI run and the corner crossings, and ended SIGNOFF FAIL. Every figure of
every bench equals that of the run of revision c237247 to the last digit,
and the two benches that run c237247 lacked give: the monitor at ss, with a
floor of 11.19 ps and a ceiling of 21.59 ps and both fixed runs agreeing,
and the flow bench, which no wire load bears on, with the figures of the CI
run. The sign-off rows took 6613 s, and the datasheet's margins table is
drawn from this run and the CI run.

The causes are those of the sections above, and none is mended yet
(``doubled-wire-run`` in ``signoff/pending``).
