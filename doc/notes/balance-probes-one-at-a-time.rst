Balance probes one at a time
============================

The cycles bench places the start of its ten cycles 1.5 ps slow of the
point where early_a flips with the pump held off. It finds that point with
probes of the whole transistor deck, each about 770 to 820 ps long, and
stops once the flip lies between a probe read as fast and one read as slow
no more than 0.5 ps apart. In the CI run of revision 99a554a this took four
probes at tt and ss and six at ff (cycles bench, schematic).

What was cut
------------

The probes ran in pairs. The first pair sat 2 ps apart (by the line table)
around the table's lock vtune and gave the deck's own error against vtune,
and a second pair went 0.4 ps apart around the expected flip. In those runs
the deck read slow of the table there, by 1.13, 0.36 and 0.40 ps at tt, ss and
ff, and the flip lies below zero, so the lower probe of the first pair read
1.3 to 2.1 ps slow and bought only the slope. The table gives that slope to
within 3 to 11 % (deck against table: 0.263 against 0.271 ps/mV at tt,
0.335 against 0.327 at ss and 0.210 against 0.237 at ff), which is enough
to place one probe 1 to 1.5 ps away to within about 0.15 ps.

The probes now run one at a time (``damtap.balance.next_target``):

* The first goes where the table puts the expected flip, -0.35 ps, the
  middle of the flips of the CI run (-0.46, -0.05 and -0.52 ps).
* The second is placed from the first through the table's gain, 0.2 ps
  past the expected flip, or 0.4 ps beyond the first probe when that lies
  past it already.
* Every later one is aimed through the measured probes. A bracket up to
  0.8 ps wide is halved, and a wider one is probed at the expected flip.

The 0.5 ps resolution, the 1.5 ps start offset, the ten cycles and every
figure's reading are as before. Only the probes that place the start
changed, and at -40 °C they now run at the ten cycles' 1 ps step (see the
note on balance probes on two time steps). The balance vtune moved by 0.54,
0.24 and 2.13 mV at tt, ss and ff (0.14, 0.08 and 0.45 ps through the
deck's gain), and at ff most of that is the change of step. The first
error of the ten cycles now lies 1.12 to 1.22 ps slow against 0.86 to 1.20
ps before the change, nearer the 1.5 ps aimed for.

Why the figures move
--------------------

A different start inside one bracket moves the figures of the ten cycles
within their own spread. The worst spacing is read in the last whole
cycle, and it depends on where the loop is in its dither there: in the
same ff run before the change it read 0.413 ps in the second-to-last cycle
and 0.156 ps in the last, and after the change 0.352 and 0.388 ps. The
static error moved by 0.03 to 0.06 ps. Every row is met, the worst
spacing with 0.61 ps or more to spare against its 1 ps limit.

Before and after
----------------

The runs before the change used the search of revision dc790a8, and all
ran on the same shared machine at a load of about 5 to 10 on 8 cores
(cycles bench, schematic). The first tt run after the change ran beside
the ff run after it, the second alone. The load moved the CPU time of the
unchanged ten cycles by up to 40 % between runs, so the table also gives
the probes' own CPU time (ngspice analysis time of every probe that
finished; the ff run before also lost three tries at the 2 ps step, which
are left out) and the bench's CPU time outside the ten cycles.

========================== ========= ======== ======== ========= ======== ========= ========
Cycles bench               tt before tt after tt after ss before ss after ff before ff after
========================== ========= ======== ======== ========= ======== ========= ========
balance_probes             4         3        3        4         3        6         2
balance_bracket_ps         0.373     0.398    0.398    0.390     0.286    0.087     0.379
balance_error_ps           -0.461    -0.320   -0.320   -0.046    -0.124   -0.519    -0.383
balance_vtune_mv           227.57    227.03   227.03   211.63    211.87   242.88    240.75
correction_ok              1         1        1        1         1        1         1
static_error_ps            -0.203    -0.141   -0.141   0.092     0.045    -0.298    -0.269
start_error_ps             0.980     1.118    1.118    1.204     1.155    0.861     1.215
spacing_error_max_ps       0.496     0.388    0.388    0.115     0.075    0.156     0.388
pump_events, half_periods  18, 18    18, 18   18, 18   18, 18    18, 18   18, 18    18, 18
probe CPU (s)              185       140      161      170       144      423       188
ten cycles CPU (s)         455       565      641      497       513      516       575
seconds_per_cycle          43.4      53.8     61.1     47.4      48.9     49.1      54.8
balance_seconds            93        140      161      90        144      355       189
bench_cpu_seconds          691       721      824      781       763      1227      919
CPU outside the ten cycles 236       156      183      284       250      711       344
bench_seconds              599       769      865      701       764      1069      963
========================== ========= ======== ======== ========= ======== ========= ========

Both tt runs after the change read the same figures, since the bench
keeps no state between runs and its decks are the same, and the runs
before the change read exactly the figures of the CI run of revision
99a554a at each corner. The search now takes
two or three probes of about 45 to 55 s of CPU at tt and ss and 95 s at
ff, against four to six with failed tries before: outside the ten cycles
the bench costs 53 to 80 CPU seconds less at tt, 34 at ss and 367 at
ff. The balance takes more wall time at tt and ss, since no two probes
run side by side any more. The ten cycles, 455 to 641 s of CPU here, are the rest, and
the bench remains over its share of 6 core-minutes a corner.
