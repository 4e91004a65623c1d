Planted faults
==============

Each patch in ``tests/faults/`` is a deliberate test bug, a slip that a
designer could make. The faults check of ``signoff run`` applies it to a
copy of the project, runs the fault's ``build`` there, simulates the one row
that the fault's ``fails`` names at every corner of that row, and passes
only when a row that passes without the patch fails with it. None of the
patches is ever applied to the design.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 22 38 14 26

   * - Fault
     - Slip
     - Row
     - Run without / with the fault
   * - ``preset_divider_extra_zero``
     - ``Rbottom`` of the pump's preset divider entered as 215k, an extra
       zero on 21.5k, so preset holds vtune near 0.79 of vdd in place of 0.30
     - ``lock_time`` (ss)
     - 1092 ns / 2660 ns
   * - ``refresh_slot_inverted``
     - The refresh-up gate of pulse_gen takes ``slot_b`` in place of
       ``slot_i``, so a grant precharges cup outside the div4 slot
     - ``refresh_delay`` (tt, ss, ff)
     - 1 / 0 at tt, ss and ff
   * - ``rail_counter_narrow``
     - ``rail_run`` and ``rail_run_next`` of dll_ctrl declared 8 bits wide,
       so the count wraps at 255 below the default rail span of 256 cycles
     - ``logic_calibration_fails_cleanly``
     - 1 / 0

The figures without a fault come from ``signoff sim`` on revision 93d59ce.
Those with a fault come from the faulted runs of the faults check on that
revision (preset divider and refresh slot) and from ``signoff sim`` on a
copy of revision 181eb59 with the patch applied (rail counter, and the
preset divider once more with the same figure). The two revisions differ
only in the fault files. Every circuit figure is schematic.

Preset divider
~~~~~~~~~~~~~~

The model bench reads the preset level from the divider in ``spice/pump.sp``,
so the patch moves the model's walk. At ss the preset held vtune at 0.528 V.
The lock-time runs pick their start bands at the preset level too, so they
started from band 7 (+58.2 ps) and band 0 (-55.1 ps), since no band lay
80 ps from T/2 there. The walk judged every band at 0.528 V and stopped in
band 3 (run from band 7) or band 4 (run from band 0), where the lock point
lies high in vtune. Fast mode then re-centred one band at a time, 384 ns a
step, down to band 0, and the runs locked after 2148 and 2660 ns (model
bench at ss, model). Without the fault the one run, from band 5 (+84.9 ps),
locks in band 0 after 1092 ns. The drift error moved as well (16.0 ps
against 5.91 ps), but the fault is aimed at the lock time alone, which is
the only model row that passes at ss today.

A first candidate entered ``cint`` as 13.5p, a slipped decimal point, which
makes every step ten times smaller (0.013 to 0.025 ps over the centre
window at ss). The model bench at ss (copy of revision 181eb59 with the
patch) then stopped before its lock runs, because
the least-room search read y up to 0.135 below its balance at lock and did
not close in its five rounds. A bench that stops is no catch, so that
candidate was dropped.

Refresh slot
~~~~~~~~~~~~

With the gate on the inverted slot, every grant gave three full precharges
of cup, at every swept delay from 0 to 380 ps after clk_logic, in place of
one, and moved vtune by 1777 µV in place of 593 µV at tt (refresh bench at
tt, ss and ff, schematic). The row's run leaves out the down side, so only
the up gate is planted.

Rail counter
~~~~~~~~~~~~

The logic bench's four references outside a band (just outside bands 0 and
7, above and below every band) ran 5000 logic cycles without the error bit,
and the lock point beyond the rail of a middle band never locked, since its
rail step never came: 5 failures of 38 checks and
``unreachable_reference_ok = 0`` (logic bench, model, dll_ctrl under
cocotb in Icarus). The Icarus bench of ``tb/`` catches it too (three
failures in ``make rtl-bench``).

Planting in a copy
------------------

The virtual environment holds ``damtap`` as an editable install, which
points at the tree where it was made. signoff runs the faulted copy
elsewhere and puts the copy's ``src`` on ``PYTHONPATH``, so every fault's
``build`` first links ``src`` to ``model``. Without that link the benches
import ``damtap`` from the original tree, whose ``spice/`` and ``rtl/`` they
then read, and no patch of those folders would reach a simulation. The
link was confirmed with a throwaway fault whose command printed the root
that ``damtap`` found.

Cost
----

The faults check of ``signoff run --only faults`` on ``signoff/damtap.toml``
starts, besides the three faulted runs, a clean run of the spec with no row
named, which went on to the line and loop benches, so it would simulate the
whole specification once more. It was stopped after five minutes, so the
check's verdict on the project's own configuration was not taken. Whether a
whole run, where the spec check has already run, skips that clean pass was
not tried.

The verdict was taken instead on a trial configuration that was not kept:
the corners, the model, refresh and logic benches, the three rows and the
three faults, all as in ``signoff/damtap.toml``, run on revision aa32e01 on
one core with one table worker for the model bench. It read PASS, 3 of 3
faults caught, in 2084 s of wall time and 35 core-minutes:

=============================  ======================================  ==========
Run                            Figure                                  Time (s)
=============================  ======================================  ==========
``preset_divider_extra_zero``  ``lock_time`` 2660 ns at ss             632
``refresh_slot_inverted``      ``refresh_delay`` 0 at tt, ss and ff    169
``rail_counter_narrow``        ``logic_calibration_fails_cleanly`` 0   248
clean pass of the three rows   every row met                           1030
=============================  ======================================  ==========

The faulted runs alone take about 18 core-minutes against the 30 of the
faults budget. With the clean pass, as under ``--only faults``, the check
is over that budget, and on the whole specification far over it.
