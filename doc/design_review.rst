Design review
=============

The plan was reviewed before any design work by readers with no part in it,
who worked concrete cases through it by hand and ran no simulation. A second
reading of the plan against the specification added cases C1 to C3. The first
loop on transistors was then read as a designer would at a design review
(R15 to R21), and the revised plan once more (R22 to R26). Before the
word-counted refresh rule was built, one reader with no part in it worked
cases through the rule by hand for about ten minutes and found C4 to C7.
Rail steps in every band were read the same way before they were built, by
one reader with no part in them, who found W1 to W9. The cuts to the bench
costs (step runs with the monitor as a load only, the model's packed tables,
the balance probes one at a time, the runs started behind the acquisition)
were read after they were merged, for about fifteen minutes, by one reader
with no part in them, who found B1 to B9 (listed at the end). The logic and
the loop model were then read as a designer would at a design review, with
runs (R27 to R31), and so were the corners (R32 to R36). The monitor
clock change of R27 was read before it was built by one reader with no part
in it, for about five minutes, who found M1 to M6. A narrower centre window,
proposed for the ramps with the least tuning room, was read before it was
built by one reader with no part in it, who found D1 to D7 (after B9). The dummy
element 18, added to load element 17 for the monitor's late window edge, was
read after it was built by one reader with no part in it, for about ten
minutes and with no simulation, who found E1 to E6. A skew control of refx
against ref and a phase averaging ring, both aimed at the spacing under
mismatch, were read before they were built by one reader with no part in
them, who found S1 to S11 and P1 to P5 (at the end).

Each finding below has its fix in the design and a test or run that covers
it. Where that test is not built yet, or where the run shows the fix does not
hold, the line says so and gives the key under which it stands in
``signoff/pending``. Figures name their run: model (the loop model with its
tables from block benches at the corner), settling run (transistor blocks
around the fitted stand-ins), or cycles run (whole transistor deck).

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
     - Icarus bench in ``tb/`` and the logic bench around the model: one-sided
       word pairs after ``frz`` give exactly one refresh of the right sign a
       grant. Model runs with dll_ctrl under cocotb (tables at tt, band held
       by the walk bit of CTRL) with lock points at 0.1, 0.35 and 0.6 V and
       ref/refx skew of -0.4, 0 and +0.4 ps: all nine set lock in 548 to
       740 ns and hold it 10 µs with no band change, mean error -0.86 to
       +0.57 ps. At 0.6 V they use a line through the measured points,
       because the model's cubic turns back there, and y reads 0.850 at that
       lock against the duty window's top of 0.875 (design notes on the
       review runs and on the line's turn at the top of vtune).
   * - R2
     - A monitor on ``d17p`` trips every cycle at zero error and never at
       -22 ps.
     - high
     - The monitor samples ``d17n``, which must read 0, and ``n15``, which
       must read 1.
     - Block bench ``digital`` (a clean and a missing case). Monitor bench at
       tt (revision 4381fbb, schematic): 64 reference cycles held at 0, +5
       and -5 ps at 2.0 GHz (read -0.10, +4.74 and -4.86 ps) never set
       lol_hit, quiet_ok = 1 (project row ``monitor_quiet``, tt only).
   * - R3
     - A refresh that lasts a logic cycle admits eight precharges and
       overshoots the dead zone both ways.
     - high
     - A refresh admits exactly one precharge, in the slot that ``div4``
       marks.
     - Block bench ``pump`` (one precharge a refresh), a model test (one step
       of the grant's sign in the slot), the model bench's ripple over about
       800 refresh grants with default windows (``model_ripple_pp_ps``), and
       the ripple row of the settling run with the product's refresh rule.
   * - R4
     - A band chosen at mid-vtune can leave lock one band step off centre,
       with too little tuning room for an 80 °C drift.
     - high
     - After fast mode the band moves one step when the duty estimate lies
       outside the centre window. Lock is held low in vtune (0.25 to 0.35 of
       vdd, window 99 to 129 of full scale with 1.4 and 3.1 fF reservoirs),
       where the line can still get faster by an 80 °C heating drift, and the
       preset, at which the walk judges the bands, sits at 0.30 of vdd.
     - Icarus bench: re-centring both ways, never past band 0 or 7. With lock
       at mid-vtune the model bench's heating ramps ran vtune to the flat top
       of the tuning curve (12.6, 43.3 and 4.7 ps at tt, ss and ff). With the
       low lock point they hold -0.45, +0.54 and -0.49 ps with no band change
       and no loss of lock, and lock_time at ss is 1284 ns (model bench,
       third drift attempt). On paper a heating ramp from -40 °C at 1.8 GHz
       at ss, which the bench does not run, still runs out of tuning by 1.4 %
       (``line-tuning-room``).
   * - R5
     - The wrap spacings carry the static error, which a line bench locked at
       T/2 never shows.
     - high
     - Spacing is judged over all 32 pairs with both wraps, with the line
       balanced by its own detector.
     - The cycles run prints the 32 spacings and their worst against T/32 (row
       ``spacing_nominal``). Under mismatch the line mismatch bench, balanced
       by early_a, reads the wrap p16-n1 as the worst pair at 13.88, 14.93,
       12.78 ps of abs(mean) + 3σ at tt, ss and ff (line mismatch bench,
       schematic, revision ba0dbf3), so ``spacing_3sigma`` stays pending (R13).
   * - R6
     - A detector sampling a buffered tap with a clock matched to the line
       input settles near -12 ps.
     - high
     - ref and refx are the outputs of element stages, and the detector and
       monitor clocks come from them through plain tap buffers, so they match
       a control tap.
     - ``static_error`` on the cycles run at every corner.
   * - R7
     - A whole transistor loop needs hours a corner to lock.
     - high
     - Two runs: the settling run with the line and dividers behavioural and
       fitted at the corner, and ten cycles of the whole transistor deck.
     - Both runs print their seconds a reference cycle. A full transistor
       lock at tt is the make target ``full-lock``, recorded in the README.
   * - R8
     - A 0.3 ps step at mid-supply grows to 0.74 ps at the ends of the vtune
       window, giving 75 MHz of bandwidth.
     - high
     - Largest step at most 0.35 ps and smallest at least 0.08 ps over bands,
       corners and the centre window, with cint sized from the measured gain
       (1.35 pF, reservoirs 2 fF).
     - The model bench prints the step table's extremes at every corner. The
       bandwidth row on the settling run's 10 ps steps, and the model's steps
       of both signs at the ends of the centre window.
   * - R9
     - Taps that feed the detector, monitor and pulse generator carry more
       load and shift their phases by about 3 ps.
     - high
     - Every tap drives two equal buffers. Every control buffer drives one
       standard gate, with a spare gate where a tap has no user.
     - The cycles run prints the 32 spacings (row ``spacing_nominal``). The
       line mismatch bench loads every control buffer as the product does,
       and its row misses (R13).
   * - R10
     - Off-switch leakage on cint droops the line by several ps between
       refresh grants.
     - high
     - Guarded precharge switches (two devices in series with the middle node
       held at the far rail while off) cut the fine-mode drift to under
       1 µV/ns.
     - Pump table functions ``leakage_sweep`` at every corner and the fast-hot
       crossing (doc/pump.rst), and the model bench's ramps and ripple with
       that leakage table. A 10 µs model run at the fast-hot crossing (tables
       measured there, default settings) locks in band 2 at 0.183 V with a
       worst error of +0.42 ps, 660 up and 1006 down refreshes, no band
       change and no loss of lock. A refreshed 1.4 fF cup at 0.9 of vdd
       loses 15.7 % a cycle at ss (pump bench, schematic), over the 10 %
       allowance, above the centre window (``reservoir-droop-high-vtune``).
   * - R11
     - A reference beyond band 0 runs fast mode forever with no error bit.
     - high
     - The band walks one step at a time, and the end bands run with rail
       detection that stops the sequence and raises the error bit.
     - Icarus bench, and the logic bench around the model with references
       just inside and just outside bands 0 and 7 and beyond every band
       (``unreachable_reference_ok``). With the wider centre window a
       reference just inside band 0 was flagged (design note on band 0's flat
       top); in the CI run with the present window it locks in band 0.
       Rail detection now acts in every band (W1 to W9 below).
   * - R12
     - The monitor trips move with τ and break the 22 ps and 10 ps limits.
     - medium
     - Spread at most ±3.5 ps, checked at 1.8, 2.0 and 2.1 GHz.
     - Monitor bench, both signs at 1.8, 2.0 and 2.1 GHz (schematic): without
       mismatch every trip lies within 0.6 ps of +T/30 and -T/34 at tt
       (revision 4381fbb) and ss (revision 23cfbad) and within 0.8 ps at ff
       (revision 4d4d2d5, read from the waves of a run stopped before its
       seeds), once element 17 is
       loaded by a dummy element 18 (it ran about 3 ps fast, design note on
       the monitor's late window edge). Under mismatch at ss one of two
       seeds moves both trips by about 3.5 ps, and ``monitor_ceiling``
       misses at 22.57 ps (pending, design note on the monitor under
       mismatch at ss).
   * - R13
     - The spacing budget sums to exactly 3.0 ps, and the worst of 32 pairs
       over few seeds reads high.
     - high
     - Target a true 3σ of 1.5 ps (R23), with 30 fixed seeds.
     - The line mismatch bench, seeds 1 to 30 printed. Its worst pair reads
       13.88, 14.93, 12.78 ps at tt, ss and ff, and the worst inner pair alone
       6.55, 6.88, 6.59 ps (line mismatch bench, schematic, revision ba0dbf3).
       The estimate counted one strong device an edge, where every edge has two
       with the varactors and buffers behind them, and left out the skew of
       refx against ref that refbuf adds. No change of sizes is known to close
       the gap (design note on the spacing under mismatch), so
       ``spacing_3sigma`` stays pending.
   * - R14
     - The whole CI came to about 80 minutes on 8 cores.
     - high
     - Per-bench CPU budgets. Each long bench prints its own time.
     - CI wall time in the README's results. Each bench prints its seconds
       and its CPU time (``bench_cpu_seconds``, children included). The
       settling run was cut to 144 acquisition cycles and 133-cycle step runs
       with the reset released at 1 ns, the cycles bench's balance search
       works on the deck's own errors, the line bench measures the vtune load
       in two bands, and the model and logic benches take thinner sweeps
       (design notes on the cost of the settling run, the cycles and line
       benches and the table sweep cuts). The step runs then took the
       monitor as a load only and a 60-cycle record, the model's tables in
       the loop bench reuse its divider runs and sweep only where the step
       can take vtune, the balance probes go one at a time, the model's cycle
       and its call from cocotb were made cheaper with the same figures, and
       every run off the settling run's acquisition starts at nice 4 (design
       notes on the cost of the step runs and the model tables, on the balance
       probes and on the model and logic bench cost). The CI run of revision
       c3a10d3 took 2689 s and 309 core-minutes of benches, against 3577 s
       before. Every bench but the refresh bench stays over its share and the
       run over its 40 minutes (``bench-budgets``).
   * - R15
     - Without mismatch the cycles run read the wraps at 11.3 and 11.0 ps at
       tt and 9.3 ps at ff against 15.6 ps, because refbuf drove element 1
       with a sharper edge than a tap's.
     - high
     - refbuf ends in element stages on the line's vtune and band, and the
       8 kOhm replica resistors are retired.
     - Row ``spacing_nominal`` (every spacing within 1 ps of T/32 without
       mismatch) on the cycles run at tt, ss and ff.
   * - R16
     - Leakage drift after ``frz`` outruns one refresh step per refresh
       interval with the default windows.
     - high
     - Word-counted refresh (R22) and guarded precharge switches, which cut
       the drift at the fast-hot crossing from up to 22 µV/ns to under
       1 µV/ns.
     - ``leakage_sweep`` and the refresh capacity at every corner and the
       fast-hot crossing (doc/pump.rst). Model ramps and ripple with default
       windows in the model bench. At the crossing the refresh capacity is
       20.4 fs/ns, 34.6 times the worst leakage drift of the model's table
       over the centre window and 52.8 times the model's drift at its lock
       point with refresh withheld (model, tables at the crossing, design
       note on the review runs).
   * - R17
     - The line stand-in loaded vtune with 0.3 fF against 34 varactors and
       ignored the band bits.
     - high
     - The stand-in presents the line's cycle-averaged vtune load (line bench)
       as a charge-form capacitor, and follows the band bits with calibrated
       fits of the run band and both neighbours.
     - Settling run step check (stand-in against the transistor line with the
       transistor pump, same band and vtune), printed as
       ``step_check_mismatch_pct``. Both the settling run and the cycles run
       print the step an event at the middle of the centre window, read from
       each event's own share ratio (``common_step_*``, doc/step_run.rst). In
       the CI run of revision c3a10d3 they agree within 0.7, 1.3 and 3.3 % in
       mV and 2.1, 2.4 and 2.6 % in ps at tt, ss and ff, read from the two
       benches' printed figures.
   * - R18
     - The settling run slewed about 0.44 ps an event, over the 0.35 ps
       budget, and the step varies several fold with the operating point.
     - high
     - cint 1.35 pF with 1.4 fF up and 3.1 fF down reservoirs, and lock
       held at 0.25 to 0.35 of vdd, over which the step stays within 0.08 to
       0.35 ps at every corner. No sizing holds over 0.3 to 0.7 of vdd
       (design notes on the step window and the second drift attempt).
     - Step table printed by the model bench at every corner and at -40, 27
       and 125 °C: 0.131 to 0.289 ps (model bench, third drift attempt);
       bandwidth row; model steps of both signs at the ends of the centre
       window.
   * - R19
     - The benches chose their band from the line table, not where the logic
       settles.
     - medium
     - The settling, step and cycles runs start in the band whose lock vtune
       lies inside the logic's centre window, nearest its middle, which is
       where re-centring leaves the loop.
     - Each run prints its band and vtune, and the model bench its operating
       band.
   * - R20
     - The Makefile left configurations named ``signoff/dev_*`` out of
       ``make signoff``.
     - medium
     - Every configuration in ``signoff/`` is run.
     - The CI log lists every configuration.
   * - R21
     - ``make full-lock`` failed its start check after 72 minutes, measuring
       the error during reset in the reset band.
     - medium
     - The start check takes the first whole edge after the run's band is
       loaded and the pump starts.
     - ``make full-lock`` recorded in the README.
   * - R22
     - Window-counted refresh cannot follow the fast-hot leakage, and ripple
       at default windows was at least 3.2 ps.
     - high
     - Drift tracking counts one-sided word pairs (REFRESH_WORDS 1 to 3,
       REFRESH_HOLD at least 1), one precharge in the next slot a grant.
     - Icarus bench and logic bench; the settling run's ripple with the
       product's rule; the model bench's ripple with default windows.
   * - R23
     - A true 3σ of 2.0 ps leaves the 30-seed spacing figure about 0.05 ps
       from the limit.
     - high
     - Target a true 3σ of 1.5 ps.
     - The line mismatch bench misses by far (R13), so the margin this
       finding is about does not arise yet.
   * - R24
     - One stage ahead of element 1 leaves it about 1 ps of error, because
       the disturbance alternates and dies out over several elements.
     - high
     - Four element stages inside refbuf behind 12:16 output inverters, with
       the detector and monitor clocks from the last through tap buffers.
     - Line input bench (``benches/refbuf_line.py``, outside CI): elements 1
       and 2 within 0.28 ps of the rest at tt, ss and ff; row
       ``spacing_nominal`` on the cycles run.
   * - R25
     - Settling read from logic-cycle averages moves in 2 ns steps.
     - medium
     - The error is averaged over four reference cycles at every reference
       cycle and the 1 ps crossing is interpolated, with the step applied at
       the same div4 phase in both runs and of both signs.
     - ``damtap.model.settling_ns`` and its tests; ``settling_mismatch_pct``
       on the loop bench.
   * - R26
     - The settling runs were over budget, and the model tables and new
       benches would take CI past 40 minutes.
     - medium
     - The 10 ps step runs of both signs run as their own ngspice processes
       beside the acquisition run, with the monitor as a load only, since
       fast mode is held and ``lol_hit`` cannot act there.
     - CI wall time in the README: 2689 s in the CI run of revision c3a10d3.
       The step runs, step checks and the model's tables start at nice 4, so
       the acquisition keeps a core, and it ran at 8.5 to 10.3 s a reference
       cycle. The benches stay over their shares (``bench-budgets``).
   * - R27
     - ref_rm clocked both window flip-flops and the sticky bit's local
       inverter, three gates against the detector clock's one, so the window
       sampled 2.89, 3.91 and 2.27 ps after the detector at tt, ss and ff,
       and 3.19 and 3.01 ps at the slow-cold and fast-hot crossings (skew
       bench, schematic, revision 6ef8824), moving the upper trip toward the
       22 ps ceiling. The model copied the detector's offset for the monitor.
     - high
     - Each flip-flop that samples at ref has a tap buffer of its own on ref
       that drives its clock pin alone (ref_ra, ref_re, ref_rl). refx
       carries three tap buffers too, and the sticky logic is clocked through
       one inverter on refx_rs. The model takes each window flip-flop's
       offset from the skew deck at the line's three temperatures.
     - Row ``monitor_skew`` (skew bench, at most 0.3 ps, crossings
       included): 0.000 ps at tt, ss and ff, no bisection step (0.03 ps)
       between the flips (revision 42ff1e8), against 2.887, 3.912 and
       3.012 ps at revision 6ef8824. Cycles bench at tt, ss and ff (revision
       42ff1e8): spacing_error_max 0.081, 0.13 and 0.224 ps, static_error
       -0.061, +0.187 and -0.084 ps, correction_ok 1 at each.
       Model bench at tt (revision 42ff1e8): lock_time 996 ns, drift_error
       -0.449 ps, no band change and no loss of lock in the ramps, with both
       window flip-flops within 0.001 ps of the detector at -40, 27 and
       125 °C. The monitor bench reads the slow-side trip at 2.0 GHz at
       +16.68 ps at tt and +16.51 ps at ss against +16.67 ps for an ideal
       window (revisions 4381fbb and 23cfbad, schematic).
   * - R28
     - The settling run read ripple over 32 reference cycles after lock, in
       which no refresh grant falls, so the ripple rows judged the fine-mode
       residual (0.013 ps at tt) and not the refresh steps of lock.
     - high
     - A ripple run of its own beside the step runs, started at the lock
       point with no mode held, with a bench current on vtune (80 nA times
       cap_scale, sunk and then sourced) standing for leakage. The ripple
       figure fails unless its window, from lock to the end of the run,
       holds three grants or more of each sign. The model runs with the
       same current and needs ten of each. The acquisition's old figure is
       kept as ``lock_residual_pp_ps``.
     - ``ripple`` and ``ripple_stretch`` on the ripple run of the loop bench,
       with the grant counts printed (the ripple run document). Loop bench
       at tt (revision bfa035a, schematic around the fitted stand-ins): 3 up
       and 4 down grants in the window, ripple 0.456 ps, the model 0.527 ps
       over 47 and 56 grants. A first run at 90 nA held two down grants and
       failed as it should (design note on the ripple run's current).
       At ss (revision 67e4378) the run held 2 up grants and the figure was
       refused, so the switch moved from 58 to 70 ns and the run from 220 to
       264 cycles (revision 124ccf2). With that setting at ss: 3 up and 5
       down grants, ripple 0.593 ps (met, the stretch row missed), the model
       0.566 ps. In the CI run of revision 3178621: 0.571 ps over 3 up and 5
       down grants at tt, 0.592 ps over 4 and 5 at ss, and at ff 0 up and 1
       down grant, so no figure (``ripple`` in ``signoff/pending``). The
       bench then failed whole at ff, so a window with too few grants now
       leaves only the ripple figure out.
   * - R29
     - The loop bench worked at 2.0 GHz only. At 1.8 GHz at ff it started
       24 ps fast in band 7, slewed down through about 230 down events of
       0.42 mV, reached frz at 78.9 ns and no lock within its 144 cycles.
       Its model tables failed with no element crossing in a hold of the
       line table, whose holds fell between edges in bands 0 to 2, and the
       2 ns vtune capacitance ramp lost its end points below about
       1.83 GHz.
     - medium
     - The frequency comes in on the bench's command line (2.0 GHz when
       none is given). The line table, its band runs and schedule, the
       vtune capacitance ramp, the stand-in calibration, the divider runs
       and fits, the step check, the step runs and the model's step follow
       its period. A line table schedule whose half period outlasts a
       band's crossing fails at once and is retried with holds placed on
       edge launches, the ramp reaches a half period past the window, the
       step check reads each step over a half period, and the acquisition
       length follows the expected slew (design notes on the line table
       holds, the vtune capacitance ramp, the step check and the
       acquisition length at 1.8 GHz). The pump's step and leakage sweeps
       still run with 2.0 GHz tap timing.
     - ``make settle-range`` on revision 3480f96 (settling run and model):
       locked at 1.8 GHz at ff in 83.3 ns (band 7, 209 cycles) and at
       2.1 GHz at ss in 48.5 ns (band 0, 147 cycles), bandwidth 22.4 and
       17.1 MHz, model agreement 12.9 and 11.7 %, recorded in the README.
       The bench at tt at 2.0 GHz on revision 5db6216 gave the README's
       figures (lock 46.9 ns, 17.4 MHz, 8.8 %). Tests in
       ``tests/test_line.py``, ``test_loop.py``, ``test_tables.py``,
       ``test_standin.py`` and ``test_digital.py``.
   * - R30
     - The drift rows cover any 80 °C ramp within the range, but the model
       bench ramped only 2.0 GHz, 1.8 GHz at ff and 2.1 GHz at ss, while its
       line tables showed a heating ramp from -40 °C near 1.8 GHz at ss
       running out of tuning.
     - high
     - The model bench picks at each corner the heating and the cooling
       ramp with the least tuning room over 1.8 to 2.1 GHz and -40 to
       125 °C (``damtap.ramps``, with the band confirmed by dll_ctrl's own
       acquisition) and runs both beside its fixed ramps. The heating pick
       at ss, -40 to 40 °C at 1.815 GHz in band 7 from 0.345 of vdd, ends
       5.91 ps slow, so ``drift_error`` stands in ``signoff/pending``. A
       centre window of 104 to 124 held every pick within 0.53 ps in a
       trial on saved tables, but its reading (D1 to D7) found it chosen on
       too small an offset of y, so it is not built (design notes on the
       ramps with the least tuning room and the fourth drift attempt).
     - ``tests/test_ramps.py`` and the least-room tests of
       ``tests/test_cosim.py``; model bench at tt, ss and ff on revision
       8d750d9 (ss also on 76c47eb): ``drift_error_ps``,
       ``drift_heating_room_pct`` and ``drift_cooling_room_pct``.
   * - R31
     - ``make settle``, the README's main command, locked and left its PNG
       after 21 minutes on an otherwise idle machine and printed nothing
       while the bench ran, because every line went to a log inside
       ``build/signoff``.
     - medium
     - ``make settle`` runs the loop bench with ``--acquisition``
       (``benches/settle.toml``, outside the sign-off run): the line bands,
       the vtune load, the dividers, the stand-in fit and the settling run,
       with no step runs, step checks or model tables. ngspice writes the
       settling deck's raw file as it runs, and a thread of the bench writes
       time, phase error, band, state and vtune every 2 ns of simulated time
       to a file that the target follows (design note on the settling run's
       progress).
     - ``tests/test_progress.py``. ``make settle`` from a fresh clone of
       revision fef2a41 with an empty HOME: 1153 s on the shared machine, 36
       progress lines, locked at tt (schematic blocks around the fitted
       stand-ins) with the settling run's figures of the CI runs of revisions
       c3a10d3 and 7d916e6 to the digits of the README. Both settling decks run by hand for 40 cycles from one set-up
       gave the same time points and, at wrdata's nine digits, the same
       columns.
   * - R32
     - Every phase is read from p_k or n_k alone, so one element's p/n skew
       rings along the line through the weak cross-coupled pair, the largest
       term of an inner pair's spread.
     - high
     - Not built yet. The tap stage that reads the p/n crossing and the servo
       of refx against ref from early_b are the next repairs of the spacing
       row, which stands in ``signoff/pending`` (``spacing_3sigma``).
     - Line mismatch bench, ten seeds in the sign-off run and thirty by
       ``make mismatch-seeds`` (the design note on the spacing under
       mismatch gives both runs).
   * - R33
     - The heavy bands span 26 to 31 % of their delay, under the 32 % of R4,
       so the least-room heating ramp at ss runs out of tuning.
     - high
     - Not built yet (``drift_error`` in ``signoff/pending``).
     - Model bench at ss, least-room ramps.
   * - R34
     - The monitor's trips under mismatch have about two sigma of room, two
       seeds cannot show the rows either way, and the bench ran outside the
       sign-off run, so ``signoff run`` had no monitor figure.
     - high
     - The bench was rebuilt on short holds and runs inside the sign-off run
       at tt, ss and ff (the monitor document). Each case (the nominal deck,
       the ten seeds that the line mismatch bench also runs, and the kept
       draw) holds the whole deck at the ideal trip at 1.8 GHz (slow side)
       and 2.1 GHz (fast side), reads e, element 16's and 17's delays and
       the clock and data times at the window flip-flops from the waves, and
       bisects each window flip-flop's margin on copies of those waves with
       the case's own flip-flop devices. The four trips follow from these
       terms. Fixed-error runs at exactly -10 ps (2.1 GHz) and +22 ps
       (1.8 GHz) on the worst cases must agree with them
       (``monitor_fixed_agree``). Each trip prints its worst seed and
       abs(mean) plus and minus 3 sigma. ``make mismatch-seeds`` runs all
       thirty seeds. The repairs of the window (the shift of monitor attempt
       1, cn15 and cd17n through the tap stage of R32, a smaller flip-flop
       offset) are not built yet.
     - Monitor bench in the sign-off run at tt, ss and ff, figures in the
       README's run; ``tests/test_monitor.py`` and
       ``tests/test_monitor_bench.py``.
   * - R35
     - In fast mode the decision gates the precharge that opens 5 tau into
       the half period, so near lock a late decision can cut its own
       precharge, as the doubled-wire run shows at ss.
     - high
     - Not built yet (``doubled-wire-run`` in ``signoff/pending``).
     - Cycles run at ss and 2.1 GHz at 0.30 fF, and a row for the margin
       from decision to precharge, when built.
   * - R36
     - A reference step between ``frz`` and lock lets lock rise for two
       cycles while the error lies beyond the monitor's window.
     - low
     - Not built yet (``review-corners`` in ``signoff/pending``).
     - A case of the logic bench with a step a few cycles after ``frz``,
       when built.
   * - R37
     - A ``refin`` duty error moves the complement phases, so lock can hold
       ``n16`` up to twice that error from ``ref``.
     - medium
     - Datasheet requires 50 % duty.
     - No bench. Whole-top schematic runs at tt, 49 and 51 % duty.
   * - C1
     - At 125 °C after ``frz`` the leakage drifts the line faster than
       refreshes can return it.
     - high
     - As R16 and R22.
     - As R16.
   * - C2
     - After ``frz`` the loop can park at ``early_b``'s edge of the dead
       zone, where ``early_a`` never changes, so the lock bit stays 0.
     - high
     - Lock is set by the first window after ``frz`` whose combined
       ``early_a`` and ``early_b`` decisions hold both values.
     - Icarus bench: ``early_a`` held at 0 while ``early_b`` toggles sets
       lock.
   * - C3
     - A cycles run started at the line-table balance point reports its own
       start as the static error.
     - high
     - The balance point is the vtune where the transistor detectors flip.
       Static error is taken only across decision flips seen in both
       directions, and the run fails without them.
     - ``static_error`` and ``cycles_tt`` on the cycles run. The balance
       point is bracketed within 0.5 ps of phase error by the whole deck's
       own probes, and the ten cycles start 1.5 ps slow of it (design note on
       the cycles bench's cost).
   * - C4
     - At the fast-hot crossing, vtune 0.1 V, the down step (238 µV) over an
       8 ns refresh interval covers the first pump's leakage (31 µV/ns) only
       0.95 times, and cup = cdn cannot be resized out of it.
     - high
     - Leakage cut at its source (guarded precharge switches), and the centre
       window keeps lock at 0.3 of vdd or more.
     - ``leakage_sweep`` and refresh capacity at the crossing (56 to 143
       times the worst drift at the corners and the crossing, doc/pump.rst).
       The 10 µs model run at the crossing holds lock with 660 up and 1006
       down refreshes (model, design note on the review runs).
   * - C5
     - A grant whose output delay from ``clk_logic`` lies near 290 to 380 ps
       straddles two slot precharge windows and gives two precharges.
     - medium
     - The refresh outputs come straight from flip-flops, and their delay
       from ``clk_logic`` must stay below 250 ps at ss (doc/dll_ctrl.rst).
     - Refresh bench (row ``refresh_delay``, schematic, tt, ss and ff): in
       the CI run of revision 99a554a every grant up to 310, 380 and 310 ps
       after ``clk_logic`` gives exactly one full precharge at tt, ss and ff,
       and two come only at the swept delays of 330 to 350 ps. The row runs
       the up side; the down side was run once at ss, with 2 fF reservoirs,
       and gave one full discharge up to 290 ps. The flow's check of the output
       delay is not built (``flow``).
   * - C6
     - If the walk, re-centring or rail detection run after ``frz`` they read
       the dead zone, step the band by about 30 ps or raise the error bit in
       lock.
     - medium
     - From ``frz`` on the walk, re-centring and rail detection are off and y
       is held until a loss of lock; the refresh count and hold clear on
       every change of ``frz``.
     - Icarus bench: after ``frz``, y held, band kept, no rail error in band 0
       over 100 one-sided cycles, count and hold cleared when ``frz`` falls.
   * - C7
     - With a long refresh interval the loop can park outside the monitor
       window with the monitor tripping every cycle and lock still set.
     - medium
     - REFRESH_WORDS is at most 3; two trips in a row clear lock and ``frz``
       and re-run fast mode in the same band.
     - Icarus bench: two trips clear lock and re-run fast mode to lock, a
       single trip keeps lock, LOL_COUNT saturates at 65535.
   * - W1
     - A lock point just inside a rail (0.66 V at ss) gives a mixed word now
       and then, which clears a run of one-sided words, while fast mode can
       only end with y inside the duty window, so fast mode runs on with the
       pump on and no error bit.
     - high
     - A cycle also asks up when y lies above the duty window and down when
       it lies below, so a near-rail lock point counts as a rail.
     - Icarus bench: near-rail runs both ways with a mixed word in every
       window reach the rail at the counted cycle, and a wider duty window
       gives none.
   * - W2
     - Re-centring heavier into a band whose flat top cannot reach the lock
       point, then a rail asking up, reverses the re-centring flag and raised
       the error bit, although the band before would have locked.
     - high
     - Rail steps keep their own direction flags. A rail that reverses a
       re-centring step returns to the band before it and stops re-centring.
       Only a rail that reverses a rail step (a gap between bands) raises the
       error bit.
     - Icarus bench: a rail reversing a re-centring returns without error,
       and a rail reversing a rail step raises the error bit, in both orders.
   * - W3
     - After a rail step y still reads near full scale, so the next
       re-centring can step the band on the wrong way (λ = 3).
     - medium
     - A rail step loads y with the duty centre, and re-centring never moves
       the band back across a rail step.
     - Icarus bench: y equals DCTH after each rail step.
   * - W4
     - A loss of lock in a heating ramp reruns fast mode with vtune at the
       rail, where a rail either raises the error bit in mission mode or steps
       the band.
     - medium
     - A rail in the rerun after a loss of lock restarts preset and the walk
       from BAND and clears the flags. This is a band change, which the drift
       rows count.
     - Icarus bench: the rerun's rail restarts the walk. Model bench at ss:
       a heating ramp from -40 to 40 °C loses lock in band 7 and relocks in
       band 5 through the restart, 1.31 µs after the loss, which counts 3
       band changes (``damtap:spec:drift_band_changes``).
   * - W5
     - Rail steps ignored the walk bit and the held fast mode, so a band the
       host pinned could change.
     - medium
     - With the walk off or fast mode held, a rail in any band raises the
       error bit and turns the pump off.
     - Icarus bench: both cases end in the error state.
   * - W6
     - A rail step costs at least 256 logic cycles against the 2 µs of
       lock_time.
     - medium
     - None needed while the lock_time row holds.
     - Model bench at ss: every ramp run locks before its ramp, the two runs
       whose walk ended beyond reach in the earlier run at 804 and 708 ns,
       and lock_time_ns 1284. On those tables no walk ended beyond reach.
       The logic bench's beyond-rail case locks one band lighter at 1220 ns
       (model, tables at tt).
   * - W7
     - A rail and the end of fast mode can fall in the same cycle when RAIL
       is small.
     - low
     - The rail wins.
     - Icarus bench: the same-cycle case ends in a rail step.
   * - W8
     - The rail count was argued as a rail-to-rail slew, which an
       exponential charge-sharing slew never completes.
     - low
     - The count is stated in time constants of the charge sharing: 256
       cycles are 2048 events, 3.03 time constants at cup = 2 fF and cint =
       1.35 pF, against 2.08 for the longest slew that can end in lock
       (doc/dll_ctrl.rst).
     - Icarus bench: RAIL = 15 (480 cycles) fits the 9-bit counter. Logic
       bench: a lock point beyond the rail in a middle band locks one band
       lighter.
   * - W9
     - In fine mode heating can hold vtune at the rail with an error up to
       22 ps, with no monitor trip and no status bit.
     - low
     - The lock point lies at 0.25 to 0.35 of vdd, which leaves the line
       room to get faster by the drift of an 80 °C heating ramp.
     - Model bench: every ramp holds lock with drift errors of -0.45, +0.54
       and -0.49 ps at tt, ss and ff (CI run of revision c3a10d3). On paper
       a heating ramp from -40 °C at 1.8 GHz at ss, which the bench does not
       run, still runs out of tuning (``line-tuning-room``).
   * - M1
     - With a third tap buffer on ref, ref_ra is no longer the same buffer on
       the same kind of edge as cn16, and the replica residual was measured
       at ff only.
     - medium
     - Accepted and recorded. ref_ra now lags ref 0.08, 0.18 and 0.06 ps
       more than cn16 lags n16 at tt, ss and ff (line input bench), inside
       the 0.5 ps that aperture and replica residual are allowed. A dummy
       tap-buffer input on n16 and p16 would cost spacing at elements 16
       and 17. Comments and the refbuf section no longer say that ref
       carries a line tap's load.
     - Line input bench at tt, ss and ff (``benches/refbuf_line.py``,
       outside CI); static_error on the cycles bench -0.061, +0.187 and
       -0.084 ps at tt, ss and ff (revision 42ff1e8), against -0.14, 0.05
       and -0.27 ps in the CI run of revision c3a10d3.
   * - M2
     - Element 1 no longer sees a tap's edge. With 12:16 output inverters
       element 1 read +0.342 ps at ss against the 0.3 ps allowed.
     - medium
     - The chain's output inverters are 12:18, the best of 12:16, 12:18 and
       12:20 at ss and ff: elements 1 and 2 read +0.098 and +0.114 ps at tt,
       +0.270 and +0.136 ps at ss, -0.196 and +0.250 ps at ff.
     - Line input bench at each corner's cycles-run band and vtune;
       spacing_nominal 0.081, 0.13 and 0.224 ps on the cycles bench at tt,
       ss and ff (revision 42ff1e8). The bands for 1.8 and 2.1 GHz were not
       run.
   * - M3
     - The monitor's functional deck drove one clock, so a sticky clock of
       the wrong sense (local rising at ref's fall) would pass unseen.
     - medium
     - The deck drives refx_rs from its own source in refx's sense and
       fails when local rises more than 30 ps after ref
       (``damtap.digital.local_lag``).
     - Monitor deck at tt, ss and ff: lol_hit (0, 1, 0, 1) as expected, local
       2.91, 4.11 and 2.05 ps after ref; tests of ``local_lag`` with the
       wrong sense.
   * - M4
     - Ports are positional, so a swapped clock port or a wire capacitor
       counted twice would pass the benches that instantiate the monitor
       alone.
     - low
     - Every deck wires the clocks by name (the nets carry the ports'
       names), and the blocks put no capacitor on a port.
     - ``tests/test_clock_ports.py``: the top deck, the skew deck, the line
       input deck, the refbuf bench and the monitor deck.
   * - M5
     - The window offsets took the detector's flip after a 0 for both
       window flip-flops and left out the replica residual.
     - low
     - xearly, which reads 1 in lock, takes the detector's flip after a 1,
       xlate the flip after a 0, each moved by its measured skew, and the
       model adds the replica residual to both window tests.
     - ``tests/test_tables.py`` and ``tests/test_model.py`` (priors and
       residual); model bench at tt.
   * - M6
     - The skew deck at three temperatures adds to the model bench's time.
     - low
     - Stated: the three skew points of the model's tables took 256 s of
       one core at tt, six runs each, and the detector's flip after a 1 a
       few seconds more. The model bench is over its share
       (``bench-budgets``).
     - Model bench at tt: bench_cpu_seconds 916 (revision 42ff1e8).

Bench and model changes read after they were merged
---------------------------------------------------

The reader checked by reading that the monitor load of the step runs keeps
the first gate of every net the monitor reads (ref_rm, n15, d17n and
clk_logic), that the acquisition keeps the transistor monitor, that the
calibration's slot is released once on every path, and that the packed
tables, the bisection lookup and the held runs match the code they replace.
The reader did not read the cycles bench beyond its balance search, the
line, logic and refresh benches, the cosim, digital, tables and balance
tests or the documents.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 45

   * - Finding
     - Case
     - Rank
     - Resolution
   * - B1
     - With a 60-cycle step record, a settling read from the last averaged
       point outside the band would accept a crossing one cycle before the
       record ends.
     - medium
     - The settling time is read only once the average has held inside the
       band for a whole averaging group, and the bench fails otherwise
       (``model.settling_ns``, test on a ramp cut one cycle short).
   * - B2
     - The model's table job in the loop bench holds a slot while it waits
       for the line table, so the step check, the model's line run and the
       two step runs share one slot until the line run ends.
     - low
     - Not changed. It costs wall time, not figures, and the step runs start
       behind the acquisition anyway.
   * - B3
     - After a failed preparation, setting the exception on a future that
       another thread has just completed raised a second error and hid the
       first.
     - low
     - The second error is caught, so the first is raised.
   * - B4
     - A failure while the decks were written after the preparation left the
       side jobs waiting for the calibration running to their end.
     - low
     - That failure now stops them like a failed preparation.
   * - B5
     - A pre-exec hook that lowers the priority runs Python in the forked
       child of a process with several threads.
     - low
     - Side runs start through nice(1) (test in ``tests/test_spice.py``).
   * - B6
     - The cocotb harness writes the input word through cocotb's own
       handle, which a cocotb upgrade could change.
     - low
     - The project holds cocotb to 2.1.
   * - B7
     - The fake tables of the model tests had equal up and down ratios, the
       detector layer equal to d16 and one step and leakage temperature, so
       a swapped layer or temperature index in the packed cycle would pass.
     - medium
     - Tests on uneven tables check the packed cycle against the standalone
       lookups. Each was seen to fail with the up and down layers swapped,
       with the line's temperature index in place of the step's or the
       leakage's, with the step's in place of the line's, and with line
       layers 0 and 1 swapped (each swap applied to a scratch copy).
   * - B8
     - The loop bench's model takes its deser4 figures from the divider
       fits' 15-cycle run, the model bench's from its own 9-cycle run, so
       the two benches' deser4 figures can differ at one corner.
     - low
     - Said in ``tables.measure``. Neither figure is a row.
   * - B9
     - ``make check`` printed no line of its own when the sign-off run
       failed, left pytest running when interrupted, and ran pytest under
       ``make -n``.
     - low
     - It names the part that failed, stops pytest on an interrupt, and
       calls the sign-off loop without a recursive make.

Narrower centre window read before it was built
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Finding
     - Case
     - Rank
     - Resolution
     - Test or run
   * - D1
     - The survey's margin on y (0.005 below to 0.03 above the balance) is
       not a bound: the trial at ss kept band 2 at 1.870 GHz with a balance
       of 96.4 against a floor of 104, an offset of at least 0.030, and at
       1.860 to 1.868 GHz band 2 would be kept with negative cooling room.
       The window study assumed an offset of 0.014.
     - medium
     - Every acquisition of the least-room search reads y at lock. When the
       offsets from the balance come within 0.005 of the margin's ends, the
       margin is widened to hold them and the survey is taken again. The
       window is not built, and the design note on the fourth drift attempt
       gives the confirmed cooling room of the trial at ss (+0.09 %).
     - Test of the widened margin in ``tests/test_cosim.py``; model bench
       at tt, ss and ff on revision 8d750d9 (offsets and margin printed).
   * - D2
     - The heating fix rests on about one count: at ss from -40 °C band 7
       locks at 1.800 and 1.805 GHz with balances of 122.6 and 123.9
       against a top of 124, and only the offset moves them to band 6. Band
       7 at -40 and 27 °C is scaled from band 2, with up to 1.46 ps of
       scaling error, about 2.5 counts.
     - medium
     - Not built. A window must be chosen with the offsets that the
       acquisitions now measure and with bands 6 and 7 measured, not scaled,
       at -40 and 27 °C.
     - Open under ``damtap:spec:drift_error``.
   * - D3
     - 104 to 124 is narrower than the step between adjacent bands (20 to 25
       counts at ss), so lock points still fall outside 0.27 to 0.33 of vdd,
       while the step table, the step runs, the refresh capacity and
       ``band_in_centre_window`` would be taken over the window's ends.
     - medium
     - Not built. With a narrower window those checks must follow the
       lowest and highest lock vtune of the confirmed acquisitions.
     - Open under ``damtap:spec:drift_error``.
   * - D4
     - The 5.91 ps at ss is the cubic fit's value at 0.9 of vdd (281.4 ps)
       less T/2. The fit turns back above its lowest point (279.2 ps), a
       known fault of the model's line (``model-line-top``), and a monotone
       fit exists (``damtap.review.monotone_line``).
     - medium
     - Not done here. The monotone fit needs the measured line at every
       temperature, and the model bench keeps the measured table of its own
       corner only. The lowest point of the cubic still lies 3.7 ps above
       T/2, so a heating fix is needed either way. More reach at the top buys
       little, since the curve is flat there.
     - Open under ``model-line-top`` and ``damtap:spec:drift_error``.
   * - D5
     - The logic bench's beyond-rail case predicts the band with the
       window's top taken without the offset, so with a narrower window it
       can fail without a fault in the logic.
     - low
     - Not built. Applies to any change of the window.
     - None yet.
   * - D6
     - At tt and ff the 2.0 GHz lock points (0.317 and 0.32 of vdd in the
       settling run) would read 122 to 125 with the offset, straddling a top
       of 124, so the product could lock one band lighter than the loop
       bench measures.
     - low
     - Not built. A window change needs the band at 2.0 GHz confirmed by
       acquisitions at tt and ff, and the loop bench rerun if it moves.
     - None yet.
   * - D7
     - ``tests/test_loop.py``, the README, the R4 line and the dll_ctrl
       document quote 99 to 129 or 0.25 to 0.35 of vdd.
     - low
     - Not built, so they stay right. They change with the window.
     - pytest suite.


Element 18 read after it was built
----------------------------------

The reader read the change to the line, the note on the monitor's late
window edge and every deck that builds the line, and ran the mismatch
module on the line mismatch netlist with and without element 18. No
simulation was run.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Finding
     - Case
     - Rank
     - Resolution
     - Test or run
   * - E1
     - The mismatch values were drawn in netlist order, so element 18 gave
       666 of the 1258 devices of the line mismatch deck new values and the
       seeds of earlier runs could no longer be compared one by one.
     - medium
     - Each value is now drawn from the seed and its instance path alone
       (``damtap.mismatch.instance_generator``). The line mismatch figures
       quoted for revisions ba0dbf3 and d74600b predate both changes.
     - ``tests/test_mismatch.py`` (a device added elsewhere keeps every other
       value); the line mismatch bench in the next sign-off run.
   * - E2
     - The pump's leakage deck instantiates the line, so it now carries 18
       elements, while its document, docstrings and the line's texts said
       17 and 34 varactors.
     - low
     - Texts now say which count their figures were measured with. The
       extra varactor leakage is about 1/17 more.
     - Line, pump and cycles benches in the next sign-off run.
   * - E3
     - A deck with its own copy of the line end would miss element 18.
     - none
     - None found. Every deck takes the line through ``spice.includes``, and
       the settling run's stand-in already gave element 17 a whole element
       delay.
     - None needed.
   * - E4
     - Element 18 left floating or disturbing element 17 through the weak
       cross-coupling.
     - none
     - None found. Its outputs carry their own varactors, band loads and
       wire, and only its input devices' gate capacitance reaches element 17.
       Bands 0 and 7 and the vtune ends were not looked at on their own.
     - Monitor bench at tt, ss and ff.
   * - E5
     - The extra vtune load and power against the step and power budgets.
     - none
     - None broken. A pump step falls by about 0.3 to 0.4 %, the smallest
       stays at or above 0.08 ps, and power grows by about 9 uW.
     - Pump bench and, once built, the power bench.
   * - E6
     - The window edge and the trip points.
     - none
     - d17n now rises T + τ after ref, and the fast-side trips return to
       -T/34 (-16.3, -14.7 and -14.0 ps at 1.8, 2.0 and 2.1 GHz). The slow
       side, which sets the ceiling, does not move.
     - Monitor bench at tt, ss and ff (``make monitor``).

Skew control and phase averaging ring read before they were built
-----------------------------------------------------------------

Two changes aimed at the spacing under mismatch were read before they were
built, for about fifteen minutes, by one reader with no part in them, with
no simulation. The first is a second control that moves the edge launched by
refx against the edge launched by ref until early_b flips too, driven by a
low-pass of early_b onto one-sided pull-down legs in refbuf. The second is a
ring of equal ideal resistors joining the phase path's tap-buffer outputs in
phase order. The reader found S1 to S11 and P1 to P5. Neither change is in
the design: each was measured as a recorded attempt on a patched copy of the
tree (``make attempt``; design note on the spacing under mismatch), with the
resolutions below taken into the attempt where they bear on it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - Finding
     - Case
     - Rank
     - Resolution
     - Test or run
   * - S1
     - In fine mode dll_ctrl grants a refresh only when all eight decisions
       of a word pair agree. A skew loop on early_b keeps early_b toggling, so
       no grant comes, and common-mode drift that reaches early_b first is
       pushed into the n16 error (about 0.75 us from lock to the -14 ps trip
       at the fast-hot leakage, hand estimate).
     - high
     - The closed loop, when built, counts only words where pd_a and pd_b
       disagree, in dll_ctrl, so common-mode drift never reaches it. Not
       built.
     - Ripple run with the skew loop in, both signs of bench current, 2 us
       at tt and the fast-hot crossing; not built (``spacing_3sigma``).
   * - S2
     - From the 80 ps preset error early_b stays one-sided for most of the
       acquisition, so a low-pass of it winds up to most of its range, the
       two decisions then disagree over a wide zone, and fast_done, lock and
       re-centring read a mixed tracker whatever vtune is.
     - high
     - A disagreement-driven counter holds by itself far from lock, where
       both decisions agree. Lock waits for the skew loop. Not built.
     - Model with a skew state from +80 and -80 ps at ss; not built.
   * - S3
     - A one-sided leg moves only one of an edge's two devices, leaves an
       offset inside the edge that element 1 inherits, and gives about
       ±5 ps over two stages against the ±20 ps needed.
     - high
     - The attempt uses two-sided legs (an NMOS leg beside the pull-down and
       a PMOS leg beside the pull-up of the same edge, switched together by
       one code bit) in stages 1 and 2, with stages 3 and 4 clean. The range
       is at least 45.9 ps each way at every corner and crossing, but
       elements 1 and 2 lie up to 1.06 ps from the rest at ss at the middle
       code and 1.74 ps at the fast-hot crossing at the top code, against
       0.3 ps. Open, with the loop.
     - The attempt's nominal code sweep at tt, ss, ff and both device
       crossings (design note on the spacing under mismatch).
   * - S4
     - An RC of 1 us on early_b wanders by about 5.5 mV rms with white
       decisions, 0.15 to 0.5 ps of skew, and footer kickback grows as the
       capacitor shrinks.
     - medium
     - The attempt's knob is digital, switched at the rails, so it has no
       analogue ripple or kickback. Its step is coarse, 1.16 to 1.56 ps of
       the wrap a code at the middle, so a dithering code would add about
       0.7 ps of ripple. Open: the loop must step rarely, or the step must
       be finer.
     - Code sweep (ps per step).
   * - S5
     - A footer biased near vdd/2 sits near threshold at slow-cold, so its
       gain and range move with the corner.
     - medium
     - Legs are switched fully on or off; the range is read at the worst
       crossing.
     - Code sweep at both device crossings.
   * - S6
     - A saturated control goes unseen, since the monitor reads only n15 and
       d17n, and a ±20 ps range is about 3 sigma at ss with no room for
       drift or a reference duty error.
     - medium
     - The attempt prints each seed's code and its margin to each end of
       the range: codes 54 to 74 of 0 to 126 at tt, so no seed came within
       52 codes of an end. The closed loop needs a rail flag in dll_ctrl.
       Not built.
     - Line mismatch bench of the attempt.
   * - S7
     - Nothing presets the control, and an initial condition in the deck
       would hide a start-up of about 3 RC.
     - medium
     - A digital code resets to its middle with dll_ctrl. Not built.
     - Reset test of dll_ctrl, when built.
   * - S8
     - The sign is right by reading, but no run would catch a swapped leg.
     - low
     - The attempt's nominal run confirmed the sign: from code 63 to 67 at
       tt, x moved by -0.679 ps and y by +0.728 ps a code.
     - Code sweep.
   * - S9
     - A bench that drives the control from a source misses the closed-loop
       effects, and a second bracketed flip doubles the mismatch bench's
       cost.
     - medium
     - The attempt balances both controls in one joint search from the two
       errors every probe reads, 3 to 7 probes a seed. Each probe runs half
       a period longer to read early_b at the second refx edge, so the bench
       took 127 core-minutes at tt against 63. The closed-loop effects wait
       for the loop.
     - Line mismatch bench of the attempt (its cost is printed).
   * - S10
     - With both flips pinned the wrap still carries both detector paths'
       balance errors, the phase buffers of p16 and n1 and element 1's part,
       about 2.2 ps of sigma (6.6 ps at 3 sigma), and the inner pairs stay at
       5.8 to 6.2 ps.
     - medium
     - Confirmed: held at each seed's balance, the p16-n1 wrap reads 7.64
       ps, the n16-p1 wrap 8.49 ps (now the worst pair) and the worst inner
       pair 6.01 ps at tt.
     - Line mismatch bench of the attempt.
   * - S11
     - Logic timing against ±20 ps of skew (deser4, div4, the slot and the
       monitor's clear path).
     - none
     - None found: over 200 ps of margin remain.
     - None needed.
   * - P1
     - n_k is the complement of p_k, so 16 ring nodes are high and 16 low at
       any instant and the two boundary resistors always carry nearly vdd,
       about 110 uW at 4.5 kOhm against the 0.84 mW power row.
     - high
     - Measured: the ring on the taps at 9 kOhm added about 33 uW at tt,
       less than the estimate, for a reason not run down.
     - Attempt 2 (design note on the spacing under mismatch).
   * - P2
     - The tap buffer's 5 to 6 ps edge hardly overlaps its neighbours', so a
       resistor near the output resistance mostly slows every node, and a
       lower one turns each node into a ramp whose phase buffer then adds more
       time error.
     - high
     - Confirmed by the sweep (six seeds, tt): on the taps the ring mostly
       slowed the tap edges (16.1 to 35.1 ps) and left the mean inner sigma
       at 1.47 to 1.58 ps against 1.49 ps; on the tap-buffer outputs it made
       it worse (1.62 to 1.83 ps). The 30-seed run used 9 kOhm on the taps.
     - Attempt 2.
   * - P3
     - The averaging gain moves with tau and the corners, so a first run at
       tt cannot predict the worst corner.
     - medium
     - Accepted: the attempt ran at tt only.
     - Attempt 2 at ss and ff, 1.8 and 2.1 GHz, before any adoption.
   * - P4
     - The detector and monitor read the control buffers, so the ring delays
       the phases against the control taps and breaks the equal-copies
       premise of R6 and R9; it does nothing for the wrap at the detector.
     - medium
     - Measured: on the taps the ring moves ph31 against cn16 by under
       0.04 ps; on the tap-buffer outputs by 1.4 to 5.3 ps.
     - Attempt 2.
   * - P5
     - The jitter estimate would see neither the ring's resistor noise nor its
       change of impulse sensitivity.
     - low
     - The ring is not in the design. The jitter bench, when built, takes it
       up if it is ever adopted.
     - Jitter bench (``jitter-bench``).
