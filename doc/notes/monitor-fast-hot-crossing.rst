Monitor at the fast-hot crossing
================================

The monitor bench at the ff_hot crossing (ff models, 0.665 V, 125 °C;
``make crossings`` on revision bd45efa, schematic, 0.15 fF) read a ceiling
of 22.09 ps, 0.09 ps over the 22 ps of the row, on the kept draw (seed 11
in netlist order) on the slow side at 1.8 GHz. Its floor was 10.92 ps.

The fixed-error run on the same draw disagrees with that trip. Held at
+21.87 ps, 0.22 ps short of the predicted trip, it read lol_hit 1 in all
three of its collections, where the prediction says it should read 0. The
bench allows 0.05 ps of bisection and the hold tolerance between the two,
so the row ``monitor_fixed_agree`` fails there. At ss_cold and at the
three sign-off corners the fixed runs agree with the holds.

So at this crossing the short holds place the slow-side trip of that draw
at least 0.2 ps later than the monitor itself trips, and the monitor's own
ceiling for that draw is inside 22 ps. Which of the terms read from the
waves (element 16's error, the tap buffers' delays or the window
flip-flop's margin bisected on copies of the waves) carries the 0.2 ps has
not been traced, so there is no fix yet. The case stays in
``signoff/pending`` under ``corner-crossings``. The first step is to rerun
the kept draw at ff_hot with the fixed run swept through +21.5 to +22.1 ps
and compare each term of the hold with the same term in the fixed run's
waves.
