Design review
=============

The plan was reviewed before any design work by readers with no part in it,
who worked concrete cases through it by hand and ran no simulation. A second
reading of the plan against the specification added cases C1 to C3. Each
finding below has its fix in the design and a test or run that covers it.
Where that test is not built yet, the line says so and gives the key under
which it stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With one detector and one duty threshold, most lock points read like a
       slew, and after ``frz`` a noiseless loop freezes with one-sided
       decisions, so lock is never set.
     - high
     - Two deserialisers, so the logic sees ``early_a`` and ``early_b``. Fast
       mode ends when both values appear in K windows in a row. Refresh is
       allowed from ``frz`` on.
     - Logic bench in ``tb/`` (one-sided words after ``frz`` give one refresh
       of the right sign), run by ``tests/test_rtl.py``. The model runs at
       vtune 0.1, 0.35 and 0.6 V with ±0.4 ps skew are not built yet
       (``model``).
   * - R2
     - A monitor on ``d17p`` trips every cycle at zero error and never at
       -22 ps.
     - high
     - The monitor samples ``d17n``, which must read 0, and ``n15``, which
       must read 1.
     - Block bench ``digital`` (a clean and a missing case). The monitor bench
       at 0 and ±5 ps and the monitor rows are not built yet
       (``monitor-bench``).
   * - R3
     - A refresh that lasts a logic cycle admits eight precharges and
       overshoots the dead zone both ways.
     - high
     - A refresh admits exactly one precharge, in the slot that ``div4``
       marks.
     - Block bench ``pump`` (one precharge per refresh) and the ripple row of
       the settling run. The model run over ten refresh periods is not built
       yet (``model``).
   * - R4
     - A band chosen at mid-vtune can leave lock one band step off centre,
       with too little tuning room for an 80 °C drift.
     - high
     - After fast mode the band moves one step when the duty estimate lies
       outside a centre window. Each band tunes over its step plus twice the
       drift.
     - Not built yet: the band walk and re-centring (``band-walk``) and the
       model drift runs (``model``).
   * - R5
     - The wrap spacings carry the static error, which a line bench locked at
       T/2 never shows.
     - high
     - Spacing is judged over all 32 pairs with both wraps, with the line
       balanced by its own detector.
     - The cycles run prints the 32 spacings. At tt both wraps read 4.6 ps
       short, from a first element that the reference buffer drives with a
       sharper edge than a tap's (see the note on it). The mismatch bench is
       not built yet (``line-mismatch-bench``).
   * - R6
     - A detector sampling a buffered tap with a clock matched to the line
       input settles near -12 ps.
     - high
     - The detector and monitor clocks come through replicas of the tap
       buffer with the same load.
     - ``static_error`` on the cycles run at every corner.
   * - R7
     - A whole transistor loop needs hours a corner to lock.
     - high
     - Two runs: the settling run with the line and dividers behavioural and
       fitted at the corner, and ten cycles of the whole transistor deck.
     - Both runs print their seconds a reference cycle. A full transistor
       lock at tt is the make target ``full-lock``.
   * - R8
     - A 0.3 ps step at mid-supply grows to 0.74 ps at the ends of the vtune
       window, giving 75 MHz of bandwidth.
     - high
     - Largest step at most 0.35 ps and smallest at least 0.08 ps over bands,
       corners and the centre window, with cint sized from the measured gain.
     - Block bench ``pump`` (step against vtune). The bandwidth row needs the
       10 ps step run, which is not built yet (``model``).
   * - R9
     - Taps that feed the detector, monitor and pulse generator carry more
       load and shift their phases by about 3 ps.
     - high
     - Every tap drives two equal buffers. Every control buffer drives one
       standard gate, with a spare gate where a tap has no user.
     - The cycles run prints the 32 spacings. The mismatch bench is not built
       yet (``line-mismatch-bench``).
   * - R10
     - Off-switch leakage on cint droops the line by several ps between
       refresh grants.
     - high
     - Leakage may drift the line by 0.02 ps/ns at most and drain a reservoir
       by 10 % a cycle at most.
     - Block bench ``pump`` measures the droop at the corner. The fast-hot
       crossing and the 10 µs model run are not run yet (``corner-crossings``,
       ``model``).
   * - R11
     - A reference beyond band 0 runs fast mode forever with no error bit.
     - high
     - The band walks one step at a time, and the end bands run with rail
       detection that stops the sequence and raises the error bit.
     - Not built yet (``band-walk``, ``logic-bench``).
   * - R12
     - The monitor trips move with τ and break the 22 ps and 10 ps limits.
     - medium
     - Spread at most ±3.5 ps, checked at 1.8, 2.0 and 2.1 GHz.
     - Not built yet (``monitor-bench``).
   * - R13
     - The spacing budget sums to exactly 3.0 ps, and the worst of 32 pairs
       over few seeds reads high.
     - high
     - Target a true 3σ of 2.0 ps, with 30 fixed seeds.
     - Not built yet (``line-mismatch-bench``).
   * - R14
     - The whole CI came to about 80 minutes on 8 cores.
     - high
     - Per-bench CPU budgets. Each long bench prints its own time.
     - CI wall time in the README's results. Each bench prints its seconds.
   * - C1
     - At 125 °C after ``frz`` the leakage budget drifts the line faster than
       refreshes of at most 0.35 ps can return it, and no run with default
       windows shows it.
     - high
     - Drift over the default refresh interval must stay below half the
       smallest step. The model gets a leakage table and checks ripple and
       drift with default windows.
     - Still open. The pump bench measures the droop at each corner (up to
       31 µV/ns at the fast-hot crossing), and the model check with default
       windows is not built yet (``leakage-refresh``, ``model``).
   * - C2
     - After ``frz`` the loop can park at ``early_b``'s edge of the dead
       zone, where ``early_a`` never changes, so the lock bit stays 0.
     - high
     - Lock is set by the first window after ``frz`` whose combined
       ``early_a`` and ``early_b`` decisions hold both values.
     - Logic bench in ``tb/``: ``early_a`` held at 0 while ``early_b``
       toggles sets lock.
   * - C3
     - A cycles run started at the line-table balance point reports its own
       start as the static error, while the real lock point lies elsewhere.
     - high
     - The balance point is the vtune where the transistor detectors flip,
       with refbuf and the replicas. Static error is taken only across
       decision flips seen in both directions, and the run fails without
       them.
     - ``static_error`` and ``cycles_tt`` on the cycles run.
