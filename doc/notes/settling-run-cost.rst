Cost of the loop bench
======================

The loop bench (the settling run) was the largest bench of the CI run, at
59 to 67 minutes of wall time a corner against an 18 core-minute share. We
now run fewer reference cycles of the transistor decks, measure the model's
line table only where the bench had not measured it yet, and keep three
ngspice runs busy for more of the bench. No block changed, and the figures
are measured as before except where said below. The bench prints ``bench_cpu_seconds``, the
user and system time of the bench and of every process it has waited for.

Where the time goes
-------------------

Almost all of it is the transistor decks, and in them the BSIM-CMG devices
at the 2 ps step limit (see the note on where the settling run spends its
time). The settling deck holds 646 BSIM-CMG devices: refbuf 210, monitor
178, pulse_gen 146, bbpd 76 and pump 36. Each of these blocks is one that
the architecture runs as transistors in the settling run, so none was cut.
Before this change the bench at tt ran 200 reference cycles of acquisition
and two step runs of 149 cycles each, 498 cycles in all.

What was cut
------------

Acquisition length. Lock came 44 to 48 ns after the release at every
corner, and the run went on to 100 ns. It now stops after 144 reference
cycles, which leaves 32 cycles of lock for the ripple when lock comes up to
55 ns after the release. The ripple is now read over at least 32 errors in
lock, and the bench fails when there are fewer. In the run before the
change (tt) the ripple in lock was a pattern of four reference cycles with
no refresh granted in 48 ns of lock, and its first 32 errors gave the same
0.0132 ps as all 96.

Reset release. The deck released dll_ctrl's reset at 4 ns. In the waves of
that run the band bits read the reset band (3) from 30 ps on, together with
the clk_logic edge that div4 makes at power-up, and the next clk_logic edge
comes at 1.89 ns. So the release now comes at 1 ns, with that first edge
still inside the reset. dll_ctrl then goes through the same six clk_logic
edges to ``pump_en`` 4 ns earlier, in the acquisition run and in both step
runs.

Step runs. Fast mode ran five logic cycles before the step and the record
went on 96 reference cycles after it, while the settling times were 12 to
28 ns. The record now goes on 88 cycles (44 ns), so a settling of 40 ns is
still read. A cut to three logic cycles of fast mode before the step failed
at ss (see the note on the step runs' lead-in), so the five stay, and with
the earlier release a step run is 133 reference cycles instead of 149.

Model line table. ``tables.measure`` measured the eight-band line table at
the corner although the walk and the stand-in fit had already measured
three or four bands of it on the same vtune grid. The bench now puts the
table together from those runs and one more run of the missing bands, and
passes it to ``tables.measure`` through a new ``line_table`` argument (a
future of the table). This is not bit-exact. A band measured in a run of
its own is always the first slot of that run, with vtune stepping up, while
in the eight-band run every other band steps down. In the run before the
change the two differed by up to 0.44 ps of d16 at the operating band (band
5, 0.5 of vdd) and 0.74 ps at band 3, and by under 0.14 ps in bands 4 and
6, which step up in both. That is within the 0.5 ps to which the line bench
agrees with a run with vtune held still, and the model now reads the same
runs that the stand-in is fitted to.

Stand-in control buffers. The stand-in modelled a buffer stage and an edge
source for all 33 control taps, while the settling top reads 12 of them
(pulse_gen, bbpd and monitor). The others now hold at vss, and the dummy
stage of the p side, which feeds nothing, is left out. The stand-in is
still calibrated whole. A test checks that the edges of the kept taps move
by under 0.05 ps.

Scheduling. Every ngspice run of the bench takes one of three slots. The
model's table jobs (detector offset, deser4, div4, step and leakage
sweeps) start at once on one worker, beside the walk, and the divider fits
start with them. The transistor step check runs before the settling run
starts, the stand-in's step check after the step runs.

Before and after
----------------

Both runs are the loop bench at tt (schematic, stand-ins fitted at the
corner). The run after had three logic cycles of fast mode before the step
and step runs of 125 cycles, the setting that later failed at ss, so its
step figures and CPU time are those of that setting. Both ran on this
machine with other benches beside them, at a load of 7 to 9 on 8 cores
before and 6 to 8 after. Solved from the two totals, a reference cycle of
the settling deck cost about 11.5 s of CPU under that load, against the 5.8
to 6.7 s of wall time a cycle of the first CI runs on a quieter machine
(architecture, Simulation budget), so the CPU times below are high for the
same work.

==============================  ==============  ==============
Figure                          before          after
==============================  ==============  ==============
bench_cpu_seconds               6603            5271
bench_seconds                   3564            1922
prepare_seconds                 431             407
acquisition, cycles             200             144
acquisition, s a cycle (wall)   15.63           10.47
step runs, cycles each          149             125
step runs, s a cycle (wall)     17.3 / 17.1     10.9 / 10.7
line bands run for the model    8               4
locked                          1               1
lock_time_ns                    47.92           46.92
ripple_pp_ps                    0.013           0.013
lock_error_mean_ps              -0.111          -0.111
settling, longer / shorter      23.53 / 14.56   23.57 / 14.54
model, longer / shorter         21.92 / 13.51   21.77 / 13.76
bandwidth_mhz                   16.96           17.00
settling_mismatch_pct           7.22            7.62
step_check_mismatch_pct         2.52            2.52
==============================  ==============  ==============

The acquisition is the same transient moved 4 ns earlier: ripple, mean
error and the fast-mode steps (0.8241 and 0.4661 mV) agree to the last
digit. ``lock_time_ns``, ``frz_time_ns``, ``start_time_ns`` and
``settling_time_ns`` all read 1.00 ns less, because they are counted from
the release, which now lies 0.89 ns before the next clk_logic edge instead
of 1.89 ns. The transistor step settling moved by under 0.04 ns. The model
moved by 0.15 and 0.25 ns, from the line table of its own band (see above)
and from the two fast-mode cycles fewer, and the agreement reads 7.62 %
against 7.22 %, both well inside the 20 % limit.

The same setting at ss (schematic) locked, with ``lock_time_ns`` 46.95,
``ripple_pp_ps`` 0.043, ``step_check_mismatch_pct`` 4.07,
``bench_seconds`` 1723 and ``bench_cpu_seconds`` 4763, and failed both
step runs at their settled check, so it gave no bandwidth and no model
agreement.

The bench's wall time is now the preparation plus the acquisition run
(407 s and 1508 s of its 1922 s), and the step runs with the stand-in's
step check ended inside the acquisition.

What is left over
-----------------

The bench now runs 410 reference cycles of the settling deck (144 of
acquisition and two step runs of 133), about 44 core-minutes at 6.5 s a
cycle, and the preparation and tables add some 7 more (scaled from the
two totals at tt). So the bench would take about 51 core-minutes a corner
on a quiet machine,
above the 45 aimed for and far above the 18 of its share. The share cannot
be met with these runs. Lock alone needs about 98 reference cycles of
acquisition, and the ripple 32 more, and each step run needs its fast-mode
start, the step and a record that can read a 40 ns settling. With 646
BSIM-CMG devices at the 2 ps step limit, 18 core-minutes buy about 165
cycles. The wall time on a quiet machine should come to about 4 minutes of
preparation and 16 of acquisition, near the 22 minutes aimed for, but that
was not measured here.

Candidates not tried in this work: ngspice runs these decks on its SPARSE
solver although it is built with KLU, the model's table jobs repeat the
transistor div4 and deser4 runs that the divider fits have just made
(about 40 s), and the three calibration rounds of the stand-in took some
50 s each at the load above and lie on the path to the settling run.
