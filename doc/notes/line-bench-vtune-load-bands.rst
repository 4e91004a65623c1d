Line bench over its budget: the vtune load in two bands
========================================================

The line bench has a share of 5 core-minutes a corner. At tt it took
554 s of CPU time and 352 s of wall time with the table run and the vtune
load run side by side (line bench, tt, schematic, a lightly loaded
machine). The table run took 226 s and the load run 352 s of wall time,
because the load run simulates 18.4 ns, a 2 ns vtune ramp in each of the
eight bands, against 11.1 ns for the table.

None of the bench's rows reads the vtune load. Its figures show how much
load the pump sees and that one load can serve every band, since the
settling run measures and fits the load of its own band at the corner.
The bands change the load only through the edge rates of the element
outputs, so band 0 (fastest edges) carries the most load and band 7 the
least, with about 1 fF of scatter between the bands in between (tt run of
all eight bands, in the line document). The bench now ramps vtune in
bands 0 and 7 only, 4.9 ns of simulation. The figures it keeps are
vtune_cap_ff_min, vtune_cap_ff_max and vtune_cap_band_spread_ff, now the
difference between the two end bands. vtune_cap_band3_mid_ff is no longer
printed. The least and largest load now come from two bands, and the
scatter can put another band up to about 1 fF beyond them at one vtune
(at tt, 0.07 V, band 3 read 92.5 fF against 92.7 fF in band 7), which is
0.1 % of what vtune carries with cint.

The run after the change gave the same figures to the last digit
(11.629, 93.706 and 3.518 fF at tt), because each band's ramp is its own
slot in the run, and the same row figures (fref_low_ghz 1.4664,
fref_high_ghz 3.4494, band_overlap_pct 87.757). The load run took 124 s
of wall time beside the table run, and the bench 380 s of CPU time and
283 s of wall time, on a machine loaded with about ten processes on its
eight cores, which stretches the CPU time of every run. On the lighter
load of the first run the table run took 226 s, and the two-band load run
would take about 95 s if scaled from the eight-band run by simulated time,
about 320 s for the bench.

At ss the bench gave the same row figures as the last CI run before the change
(fref_low_ghz 1.1957, fref_high_ghz 2.5495, band_overlap_pct 88.065),
a load from 69.4 to 11.3 fF with 2.4 fF between the end bands, and took
374 s of CPU time and 285 s of wall time on the same loaded machine. At
ff it gave fref_low_ghz 1.6836, fref_high_ghz 4.5514 and band_overlap_pct
87.771, as in that CI run, and a load from 133.4 to 12.3 fF with 4.9 fF
between the end bands, the same spread as the eight-band run at ff. It
took 518 s of CPU time and 346 s of wall time, because both runs take the
1.5 ps step limit that ngspice needs at -40 C (table run 345 s, load run
175 s of wall time).

What is left over the share is the table run, and at ff the bench stays
over 6 core-minutes as well. The rows need the window ends of all eight
bands, and the three inner vtune points give the informative gain figures
at mid-window, which the loop design uses. The table run was not changed.
