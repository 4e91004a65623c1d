Late decision cuts the precharge
================================

In the first cycles run at ss (band 2), four of the last eight half periods
after ref gave a share with almost no step (0.003 to 0.15 mV against about
0.8 mV), and the run reported a correction of the wrong sign. Each of them
followed a change of ``early_a``. The n halves were not affected in that run.

Near lock the line tap moves through the detector's sampling instant, so the
flip-flop resolves slowly, and ``early_a`` settled after the precharge window
of 3 to 7 tau had already opened. The precharge of the newly decided reservoir
was then cut short or missed, and its share found the reservoir already at
vtune.

The windows now start two elements later: precharge from 5 to 9 tau and share
from 10 to 14 tau after each edge (taps ``cp5``, ``cn9``, ``cp10``, ``cn14`` and
their mirrors). The share still ends well before the next half's precharge at
21 tau. The pump bench at tt gives the precharge 103 ps after ref and the
share 184 ps after ref.
