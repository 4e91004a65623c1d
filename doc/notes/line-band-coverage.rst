The first sizing missed 2.1 GHz at ss
=====================================

The first element (strong inverters of 6 fins, vtune varactor of 26 fins
at 80 nm, band varactors of 3, 6 and 12 fins at 70 nm) reached only
2.04 GHz in band 0 at the top of the vtune window at ss (line bench, ss:
d16 of 244.9 ps against the 238 ps that 2.1 GHz needs). Much of the fixed
load was the off-state capacitance of the varactors, about 0.023 fF a fin
whatever the length, while the on-state capacitance grows with the length.

The varactors were made longer with fewer fins (vtune varactor 15 fins at
160 nm, band varactors 2, 4 and 8 fins at 140 nm), which keeps the tuning
and band steps and removes most of the off-state load, and the strong
inverters went to 7 fins. The short element runs at the two critical
points then moved as follows (interior element delay): band 0 at 0.9 of
vdd at ss from 14.3 to 11.8 ps, band 7 at 0.1 of vdd at ff from 17.5 to
18.9 ps.
