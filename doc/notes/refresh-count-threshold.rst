Rest level of the reservoir in fine mode
========================================

The refresh bench counts precharges from the up reservoir as a share of the
swing from vtune to vdd. The first count took a precharge to start at 0.1
of the swing. Its reading of the largest move at rest came to 0.098 in
every grant (tt), just under that threshold.

Between shares cup does not sit at vtune. Each share leaves it about 0.037
of the swing (15 mV) below, as the edges of the closing transmission gate
couple in, and the share edges kick it to about 0.08 for a few picoseconds.
The 0.098 came from the samples just after a share had pulled a precharged
cup back through 0.1, which the first count read as rest.

A precharge now starts at 0.25 of the swing and is full from 0.9, and the
rest reading leaves out two element delays on either side of each
precharge. The largest move at rest is then 0.079 at tt, 0.058 at ss and
0.108 at ff (refresh bench, schematic), and the bench fails if it ever
reaches the threshold. A full precharge reads 1.03 to 1.07, above 1 by the charge that
the gate edges couple in.
