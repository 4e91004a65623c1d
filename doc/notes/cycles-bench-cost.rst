Cycles bench over its budget
============================

The cycles bench has a share of 6 core-minutes a corner. It walks the bands
with the transistor line, searches the vtune where the detector flips with
the pump held off, and then runs ten reference cycles of the whole deck from
1.5 ps slow of that point. At tt it took 1014 s of CPU time and 1246 s of
wall time (cycles bench, tt, schematic, on a machine shared with seven to
eleven other processes on eight cores): 129 s for four line runs (bands 3
to 6, band 5 chosen), 367 s for five balance probes run one after another,
and about 750 s for the ten cycles.

Ten cycles
----------

The deck holds about 2090 transistors: the line with its buffers 788,
deser4 436, refbuf 210, monitor 178, pulse_gen 146, bbpd 76, div4 60, the
spare gates 42 and pump 36, and 114 more in the phase samplers and the
logic input loads. A 670 ps probe of this deck at a 1 ps step limit took
705 time points with one rejected, 4.0 Newton iterations a point, and 87 %
of its time in loading the devices (ngspice ``rusage all``). The step is
set by the limit and not by the truncation error, so the cost is time
points times iterations times devices. KLU in place of Sparse gave no gain
on the same probe (45.7 s against 42.4 s of CPU time).

The limit was tried at 1.5 ps on the ten-cycle deck of the tt run above,
with the same start. It took 3664 time points against about 5300, but the
figures moved: the static error from -0.239 to -0.160 ps, the worst spacing
from 0.551 to 0.178 ps (phase 15, 16.18 against 15.80 ps), and the start
error from 1.112 to 1.223 ps, with the same 18 events of the right sign.
The step limit therefore stays at 1 ps. The start-up cannot be cut either:
the first ref edge leaves refbuf at 111 ps, the first n16 edge that the line
has delayed arrives at 612 ps and gives the first error, and the run holds
exactly the ten errors and 18 whole half periods that the figures use.

Balance search
--------------

The old search probed one point at a time, stepped the error by 4 ps until
the decision flipped and then bisected three times in vtune, five to seven
probes of 820 ps each. Every probe measures its phase error as well as its
decision, so the search now works on the errors. The first two probes run
side by side 2 ps apart (by the line table) around the table's lock vtune,
and give the deck's own error against vtune. The flip lies between the
largest error read as fast and the smallest read as slow. Each later probe
is aimed through the measured errors at a target error, two at a time
around the expected flip (-0.25 ps, near where it lay at tt and ss, while
at ff it lay near -0.65 ps) or one at the middle of a bracket narrower
than 0.8 ps, until the bracket is 0.5 ps or less. That is the resolution of the old search, so the ten
cycles start as close to 1.5 ps slow of balance as before, and the start
vtune is now placed by the deck's own errors instead of the table gain.

Later probes end 30 ps after the decision that the first pair read
(767 ps at tt against 820 ps). The first pair keeps the full 820 ps,
since the decision comes after the second ref edge through refbuf, 737 ps
at tt and 746 ps at ss, and a shorter first probe could end before it.

The pairs have since given way to one probe at a time (design note on
balance probes one at a time).

Results
-------

The runs after the change were made on the same shared machine, with about
ten other processes on its eight cores, which stretches the CPU time of
every run. The first ss run used the first form of the pair rule, which
aimed around 0 ps and took five probes. The second ss run used the present
rule.

=========================== ========= ========= ========= ========= =========
Cycles bench                tt before tt after  ss, first ss        ff
=========================== ========= ========= ========= ========= =========
correction_ok               1         1         1         1         1
static_error_ps             -0.239    -0.226    -0.012    -0.054    -0.205
spacing_error_max_ps        0.551     0.540     0.254     0.086     0.368
start_error_ps              1.112     1.126     1.119     1.051     0.690
pump_events, half_periods   18, 18    18, 18    18, 18    18, 18    18, 18
band                        5         5         1         1         7
line runs of the band walk  4         4         3         3         5
balance probes              5         4         5         4         4
balance bracket (ps)        0.5       0.396     0.346     0.395     0.355
balance wall time (s)       367       138       154       108       262
ten cycles, s a cycle       about 72  56.1      56.1      55.7      62.0
bench_cpu_seconds           1014      926       939       891       1235
bench_seconds               1246      865       845       792       1182
=========================== ========= ========= ========= ========= =========

The two ss runs started 0.24 mV apart, inside one bracket, and their worst
spacing differs by 0.17 ps (phase 31, 15.88 against 15.61 ps). The worst
spacing depends on where in its dither the loop is in the cycle that it
reads, so it moves by that much with the start alone. The move of 0.37 ps
in the step limit trial above came from the same start and is larger.

At ff the third probe lost its time step at the 2 ps limit and ran again at
1 ps, as the runner does at -40 C, which doubled its cost. The last CI run
before the change took 1486 to 2468 s of wall time a corner for this bench.

What is left over
-----------------

The search now costs four or five probes and about a third of its old wall
time. The ten cycles at the 1 ps limit are most of the bench and were not
changed. On a quiet machine they take 36 to 40 s a cycle, about 400 s or
6.7 core-minutes, more than the bench's whole share. With the band walk
(three to five line runs of 25 to 50 s) and four probes of about 40 s, the
bench comes to about 10 to 11 core-minutes and 9 to 10 minutes of wall
time a corner on a quiet machine, an estimate from the figures above and
not a measured run. Going further needs a cheaper deck per cycle. A longer
step moves the figures, and the other solver gives no gain.
