Deserializer stand-in fit
=========================

The first fit of deser4_standin compared every word edge after the second
load with the transistor block and stopped with unequal edge counts (digital
bench, tt). The first load of a run takes three shifted bits and one bit of
the start state, and the stand-in starts from 0 while the transistor block
starts from its operating point, so the second load may change a bit in one
run and not in the other.

With the comparison moved past the first load that has four shifts behind it
on both clock phases, the error was 1.1 ps: the delay from clk_logic to the
word differs by about 1 ps between the first loads and the later ones, and the
fit used the mean over all loads. The residual correction now uses the same
edges as the comparison, and the error is 0.14 ps at tt.
