Rail steps in every band
========================

The design note on the walk ending above reach showed two ss runs of the
model bench that never locked: fast mode held vtune at the supply in a
middle band, and rail detection, which acted only in bands 0 and 7, never
ended it. A lock point just inside a rail fails in the same way with words
that are mixed now and then, because fast mode ends only with y inside the
duty window. dll_ctrl now detects a rail in every band, on one-sided words
or on y outside the duty window, and steps the band toward the lock point
(dll_ctrl document, Rail detection).

We ran the model bench at ss once on this logic (``signoff sim
signoff/damtap.toml model --corner ss`` with ``DAMTAP_MODEL_WORKERS=1``,
tables measured by that run, model). Every one of the ten ramp runs locked
before its ramp, the two named above at 804 ns (2.0 GHz, 2.5 °C) and
708 ns (2.1 GHz, 45 °C). On these tables the walk ended in bands 5 and 2,
not 6 and 4, and no run took a rail step before lock. The runs locked
between 708 and 1284 ns after the release of reset, and ``lock_time_ns``
read 1284 against 2000.

The rail step itself runs in the logic bench's beyond-rail case. The logic
bench at tt ran once outside signoff, as committed but with its tables
measured by one ngspice process under a tt header written like signoff's
(model): all 38 checks passed, with ``reset_unknown_outputs = 0`` and
``unreachable_reference_ok = 1``. Its beyond-rail case took band 4, walked
from band 3 at T/2 = 212.4 ps into band 4, and then moved T/2 to 201.5 ps,
3.1 ps below band 4's d16 at the top of the table (0.63 V). Fast mode
railed at the top for 256 cycles, the band stepped to 3, frz followed
four windows later and lock came 1220 ns after the release of reset, with
a mean error of -0.04 ps. The same case on the ss tables of the model bench
above at 125 °C (that case alone in Icarus, model) also took band 4, stepped
to band 3 on the rail and locked at 1220 ns with a mean error of +0.19 ps.

One ramp met the rerun rule. At 2.0 GHz from -40 to 40 °C the loop locked
in band 7 and heating drove vtune to the rail (0.662 V, +17 ps) until the
monitor tripped. The rerun railed 256 cycles later, PRESET and the walk
started again from band 3, and the loop locked in band 5 657 cycles
(1.31 µs) after the loss, holding lock to the end of the ramp with
+0.13 ps. Before, the same ramp ended in a rail error at band 7 with the
pump off. The drift rows now count it as 3 band changes (7 to 3 at the
preset, then 4 and 5 in the walk) and one loss of lock, and the worst error
of all ramps, -41.5 ps, is vtune at mid-supply in band 3 during that
restart. ``drift_band_changes`` therefore reads 3 at ss against a limit of
0. A rerun that stepped one band instead would avoid the preset, but the
drift that lost lock may have moved the lock point by more than one band,
which the walk finds and a single step does not. The heating ramps still
run out of tuning room as the design note on heating in lock describes.
