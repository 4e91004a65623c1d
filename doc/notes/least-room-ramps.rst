Ramps with the least tuning room
================================

The model bench ramped 2.0 GHz at every corner, 2.1 GHz at ss and 1.8 GHz at
ff, and met the drift rows on all of them, while its own line tables showed
on paper a heating ramp at ss that runs out of tuning (see the note on the
second drift attempt). The bench now picks, at each corner, the heating and
the cooling ramp with the least tuning room over the whole range and runs
them beside the fixed ones (the loop model document, Ramps with the least
tuning room). On the design of revision 6ef8824 the heating pick at ss fails
drift_error.

Picks on the design of revision 6ef8824
---------------------------------------

``benches/least_room_ramps.py --run`` on the tables of model bench runs
(model, schematic tables): ss from the run of revision 6ef8824, tt and ff
from the runs of revision c66a38f, whose tables are measured the same way.
"Paper" is the survey's own pick, "confirmed" the case after dll_ctrl's
acquisitions under cocotb, and the last column the confirmed ramp run with
dll_ctrl over a million logic cycles.

.. list-table::
   :header-rows: 1
   :widths: 8 10 28 28 26

   * - Corner
     - Ramp
     - Paper
     - Confirmed
     - Ramp run
   * - tt
     - heating
     - -40 to 40 °C, 1.986 GHz, band 7 at 0.361 of vdd, +1.18 %
     - -40 to 40 °C, 1.974 GHz, band 7 at 0.352 of vdd, +1.77 %
     - -0.37 ps, vtune to 0.459 V
   * - tt
     - cooling
     - 40 to -40 °C, 1.824 GHz, band 5 at 0.283 of vdd, +2.41 %
     - 40 to -40 °C, 2.090 GHz, band 2 at 0.237 of vdd, +0.92 %
     - -0.35 ps, vtune to 0.077 V
   * - ss
     - heating
     - -40 to 40 °C, 1.825 GHz, band 7 at 0.354 of vdd, -1.84 %
     - -40 to 40 °C, 1.815 GHz, band 7 at 0.345 of vdd, -1.28 %
     - +5.91 ps, vtune to 0.660 V
   * - ss
     - cooling
     - 40 to -40 °C, 1.884 GHz, band 2 at 0.253 of vdd, +0.84 %
     - 40 to -40 °C, 1.859 GHz, band 2 at 0.237 of vdd, -0.50 %
     - -1.18 ps, vtune to 0 V
   * - ff
     - heating
     - -40 to 40 °C, 2.080 GHz, band 7 at 0.370 of vdd, +3.61 %
     - -40 to 40 °C, 2.067 GHz, band 7 at 0.360 of vdd, +4.22 %
     - -0.35 ps, vtune to 0.435 V
   * - ff
     - cooling
     - 40 to -40 °C, 1.845 GHz, band 6 at 0.300 of vdd, +4.82 %
     - 40 to -40 °C, 1.926 GHz, band 5 at 0.273 of vdd, +4.11 %
     - -0.52 ps, vtune to 0.104 V

No ramp changed band or lost lock. The paper pick at ss (1.825 GHz) is not
what dll_ctrl does: there the walk ends in band 7 with the lock point at
0.354 of vdd, y reads 0.504 or more at the end of fast mode and re-centring
moves the loop to band 6 at 0.298 of vdd. At 1.815 GHz y read 0.503 and the
loop stayed in band 7, so that is the case that runs out.

Why the heating ramp runs out
-----------------------------

Band 7 is the heaviest, so re-centring cannot move a lock point at the top
of the centre window to a heavier band, and at -40 °C near 1.8 GHz at ss it
is the band that locks. An 80 °C rise slows band 7 by 15 % at its lock
point (275.6 to 318.1 ps at 0.345 of vdd), so the line must get 13 % faster, and
band 7 flattens at the top of vtune: at 40 °C its detector-path delay falls
to 279.2 ps at 0.78 of vdd against T/2 = 275.5 ps and rises again to
281.4 ps at 0.9 of vdd in the cubic fit. Past the lowest point the slow
line keeps asking for up refreshes, so vtune runs to the supply, where the
model holds the table's last point, and the error ends near
281.4 - 275.5 = 5.9 ps.

The cooling case at ss runs below the table's reach (vtune to 0 V), but the
line is held flat below 0.1 of vdd, so the error stays at -1.18 ps. The
transistor line still tunes there (the note on the second drift attempt),
so this figure is pessimistic.

The design note on the fourth drift attempt takes up the fix.

Bench runs and cost
-------------------

The model bench at tt, ss and ff on revision 8d750d9 (model, one run a
corner on the shared machine, two ngspice or simulator processes at a time)
confirmed the same six cases as the table above and printed the figures
below. y read 0.009 to 0.035 above its balance at lock over all the
acquisitions, so at tt and ss the search widened its margin from +0.030 to
+0.040 and took the survey again, which moved no pick.

===============================  ==========  ==========  ==========
Figure                           tt          ss          ff
===============================  ==========  ==========  ==========
drift_error_ps (12 ramps)        -0.45       +5.91       -0.52
drift_band_changes               0           0           0
drift_lock_losses                0           0           0
drift_heating_room_pct           +1.77       -1.28       +4.22
drift_cooling_room_pct           +0.92       -0.50       +4.11
acquisitions (heating/cooling)   256/768     256/256     256/1792
closed_loop_cpu_seconds          226         269         415
bench_cpu_seconds                702         767         1225
===============================  ==========  ==========  ==========

The worst figure at tt and ff comes from a fixed ramp, not a least-room one.
The two new ramps are two million more logic cycles under cocotb, about
50 s of CPU time at 26 µs a cycle, and an acquisition costs about 20 ms
(700 logic cycles to lock), while each round of the search starts the
simulator in two processes again (verilator build, cocotb and the model's
compile), about as much as 500 acquisitions. At ss the closed-loop part
took 269 s of CPU time against 197 s on revision 6ef8824, and the whole
bench 767 s against 865 s, the tables varying more with the load than the
new runs cost. At ff the cooling search took three rounds (1792
acquisitions), and the closed-loop part 415 s. The bench stays within the 16
to 24 core-minutes a corner of the CI run (13 to 20 here), still over its
share of 6.
