Lock at the ends of vtune, and ten microseconds at the fast-hot crossing
=========================================================================

Two checks of the design review needed runs of dll_ctrl around the loop
model: lock with the lock point low, in the middle and high in vtune with
ref and refx skewed (R1), and a run held in lock at the fast-hot crossing
with the measured leakage (R10, R16). ``benches/review_runs.py`` makes both
(``skew`` and ``crossing``), with dll_ctrl under cocotb in Icarus as in the
model bench. Each part measures its own model tables at the corner that
signoff sets, as the model bench does, and prints one figure a line. It is
run through a configuration under ``build/`` that CI does not read, with the
corners tt (0.70 V, 27 °C), ss and fast_hot (ff devices, 0.665 V, 125 °C,
cap_scale and res_scale 0.85, the passives at their ff scale).

Lock points and skew
--------------------

For each lock point (0.1, 0.35 and 0.6 V) the driver takes the band whose
reference lies nearest 2.0 GHz when T/2 is the detector-path delay at that
vtune less the detector's flip skew, and sets that reference. The skew is
the model's ``duty_error_ps`` (refx late on T/2 by that much), -0.4, 0 and
+0.4 ps, so the two detectors leave a dead zone of 0.8 ps between them.
Re-centring would move the band at 0.1 and 0.6 V. The walk bit of CTRL turns
the walk, re-centring and rail steps off without holding a mode, so the
nine runs write CTRL = 0x00200201 (enable, walk off, no hold, λ = 2, 32
preset cycles) and BAND = the chosen band. The runs at 0.1 and 0.6 V were
repeated at the reset settings from the same BAND. Every run goes to lock
(at most 20000 logic cycles) and is then held 5000 logic cycles (10 µs).
Errors are taken at the ref edges.

The first set used the model's line as the model bench builds it. Its cubic
turns back above about 0.57 V at tt (design note on the line's turn at the
top of vtune), so the 0.6 V runs locked at 0.51 to 0.52 V. The second set
runs the same on a line through the measured points. Both sets are below
(model, tables measured by the ``skew`` part at tt, from one run of the part;
an earlier run with the first set alone gave the same figures).

.. list-table::
   :header-rows: 1
   :widths: 14 8 9 9 10 10 10 10 10 10

   * - Lock point, skew
     - Band
     - Ref (GHz)
     - Lock (ns)
     - vtune (V)
     - Mean error (ps)
     - Ripple (ps pp)
     - Worst error (ps)
     - Refresh up
     - Refresh down
   * - 0.1 V, -0.4 ps
     - 1
     - 2.058
     - 548
     - 0.101
     - -0.86
     - 0.10
     - -0.92
     - 0
     - 15
   * - 0.1 V, 0
     - 1
     - 2.058
     - 548
     - 0.100
     - -0.22
     - 0.42
     - -0.43
     - 397
     - 1270
   * - 0.1 V, +0.4 ps
     - 1
     - 2.058
     - 548
     - 0.101
     - -0.06
     - 0.10
     - -0.12
     - 0
     - 15
   * - 0.35 V, -0.4 ps
     - 6
     - 2.006
     - 548
     - 0.348
     - -0.23
     - 0.09
     - -0.27
     - 3
     - 0
   * - 0.35 V, 0
     - 6
     - 2.006
     - 548
     - 0.350
     - -0.15
     - 0.25
     - -0.27
     - 1069
     - 598
   * - 0.35 V, +0.4 ps
     - 6
     - 2.006
     - 548
     - 0.348
     - 0.57
     - 0.09
     - 0.62
     - 3
     - 0
   * - 0.6 V, -0.4 ps (fitted line)
     - 7
     - 2.037
     - 644
     - 0.514
     - -0.28
     - 0.01
     - -0.29
     - 33
     - 0
   * - 0.6 V, 0 (fitted line)
     - 7
     - 2.037
     - 644
     - 0.525
     - -0.26
     - 0.05
     - -0.29
     - 1401
     - 264
   * - 0.6 V, +0.4 ps (fitted line)
     - 7
     - 2.037
     - 644
     - 0.514
     - 0.52
     - 0.01
     - 0.52
     - 33
     - 0
   * - 0.6 V, -0.4 ps (measured line)
     - 7
     - 2.027
     - 644
     - 0.536
     - -0.28
     - 0.002
     - -0.28
     - 43
     - 0
   * - 0.6 V, 0 (measured line)
     - 7
     - 2.027
     - 740
     - 0.599
     - -0.27
     - 0.006
     - -0.28
     - 1508
     - 157
   * - 0.6 V, +0.4 ps (measured line)
     - 7
     - 2.027
     - 644
     - 0.536
     - 0.52
     - 0.002
     - 0.52
     - 43
     - 0

Every run set lock, none changed band or lost lock in its 10 µs, and the
0.1 and 0.35 V runs on the measured line read within 0.05 ps and 0.02 V of
the fitted ones (references 2.057 and 2.011 GHz). Lock came 548 ns after the
release of reset at 0.1 and 0.35 V and 644 to 740 ns at 0.6 V.

With no skew the noiseless loop refreshes in every third logic cycle, the
fastest the default hold allows, alternating in sign at a rate that the
leakage tilts (1665 to 1667 grants in 10 µs). With 0.4 ps of skew either way
the loop rests at one edge of the dead zone, where mixed words come every
cycle, and refreshes only when leakage carries it out (3 to 43 grants, all of
one sign in 10 µs). The mean error then lies within -0.86 to +0.57 ps and the
worst within -0.92 to +0.62 ps.

At 0.6 V the line gives only 0.4 ps of delay between 0.536 V and 0.6 V
(measured line), less than the 0.8 ps dead zone, so with skew the loop stops
at the zone's lower edge at 0.536 V. The tracker read y = 0.850 at the
0.6 V lock (DUTY 83560 of 98304), inside the duty window that ends at 0.875,
so fast mode ended there with 0.025 to spare. A lock point somewhat higher
would leave y above the window, and with the walk off the rail detection
then ends in ERROR. This was not run.

At the reset settings the walk and re-centring moved every end case into
the centre window: the 0.1 V reference (band 1) locked in band 3 at 0.186 V
with skew and in band 4 at 0.246 V without (band 3 at 0.186 V on the
measured line), and the 0.6 V reference (band 7) locked in band 3 at 0.175
to 0.178 V, each within 900 to 1284 ns, with mean errors within -0.79 to
+0.01 ps.

Fast-hot crossing
-----------------

The ``crossing`` part measures the model's tables at fast_hot and runs the
product's reset settings at 2.0 GHz and 125 °C from reset to lock, then
holds 10 µs. It also runs the model alone from the lock point in fine mode
with every refresh withheld, which gives the drift that leakage alone puts
on the line there. The refresh capacity is the smallest fast-mode step of
any band over the centre window at 125 °C over the longest refresh interval
(8 ns), and the worst leakage drift is the largest leakage of the model's
table over the centre window times the largest d16 gain of any band there,
as the pump document takes them. Figures are model, tables measured at the
crossing, and two runs of the part gave the same figures.

=============================================  ============
Table at the crossing                          Value
=============================================  ============
operating band at 2.0 GHz                      4
line scaling error, fit residual (ps)          1.58, 1.31
detector flip skew after a 0 (ps)              +0.215
deser4 load margin (ps), word lag              16.9, 0
div4 clk_logic and slot after refx (ps)        22.1, 31.3
preset level (V), time constant (ns)           0.201, 14.6
fast-mode step over the centre window (ps)     0.164 to 0.292
leakage at 66, 233, 399, 598 mV (µV/ns)        +3.62, +0.18, -0.55, -9.86
=============================================  ============

=============================================  ============
Run at the crossing                            Value
=============================================  ============
lock after the release of reset (ns)           708
band, vtune in lock (V)                        2, 0.183
mean error, worst error in 10 µs (ps)          +0.20, +0.42
ripple in 10 µs (ps pp)                        0.44
refresh grants up, down in 10 µs               660, 1006
band changes, losses of lock                   0, 0
refresh capacity (fs/ns)                       20.4
worst leakage drift, centre window (fs/ns)     0.59
capacity over the worst leakage drift          34.6
fine-mode drift at the lock point (ps/µs)      -0.39
capacity over that drift                       52.8
=============================================  ============

The worst leakage drift comes from the low end of the window (0.25 of vdd,
0.166 V), where the model interpolates linearly between its leakage points at
66 and 233 mV and reads 1.56 µV/ns. The pump tables' own sweep gave 0.34
µV/ns at 0.2 V with the earlier reservoirs, so this figure is on the high
side. The capacity is larger than the pump tables' 13.0 fs/ns, because the
smallest step grew from 0.104 ps (2 fF reservoirs, 0.3 to 0.55 of vdd) to
0.164 ps (1.4 and 3.1 fF, the present centre window).

Running them
------------

The configuration lives under ``build/review/review.toml`` and is not part of
the repository. It has the kind, kit, library and ``[spice]`` entries of
``signoff/damtap.toml``, the corners tt and ss of the specification, and:

.. code-block:: toml

   [[corner]]
   name = "fast_hot"
   process = "ff"
   vdd = 0.665
   temp = 125
   params = {cap_scale = 0.85, res_scale = 0.85}

   [[bench]]
   name = "review_skew"
   command = "python benches/review_runs.py skew"
   minutes = 90

   [[bench]]
   name = "review_crossing"
   command = "python benches/review_runs.py crossing"
   minutes = 90

with every leaf cell in each bench's ``cell`` list, and one row on
``review_skew.skew_runs_locked`` so that the file validates. The runs were
``signoff sim build/review/review.toml review_skew --corner tt`` and
``review_crossing --corner fast_hot``, one ngspice process each
(``DAMTAP_REVIEW_WORKERS`` sets more). The tables took 797 and 823 s at tt
and 1171 to 1225 s at the crossing, and each set of cocotb runs 14 to 25 s.
