Metastable read in the flip runs
================================

The doubled-wire run of revision c237247 stopped the monitor bench at ss
with "undecided level 0.307 V at 811.8 ps". The read was the late window
flip-flop in the seventh flip run of seed 10 at 2.1 GHz. The bisection had
put the copied cd17n edge so close to the flop's flip point that its output
hung near mid-supply for about 170 ps after the clock and rose only at
812 ps, just as the bench read it 0.3 of a period after the clock. The
bench took any level between 20 and 80 % of vdd as an error.

A flop that hangs this long has its data inside the bisection's last step,
so either value it settles to is a fair answer for the bisection. The bench
now reads such a flop again at the end of its run, 0.15 of a period later,
and still stops when the output is undecided there. The trips that the
0.15 fF runs of revision 46b3779 gave are unchanged by this, since none of
their reads was undecided.
