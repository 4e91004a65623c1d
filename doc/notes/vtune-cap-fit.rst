Fitting the vtune load
======================

The vtune load falls from about 93 fF at 0.07 V to 12 fF at 0.63 V at tt,
most of it between 0.35 and 0.5 V, where the varactor on the high output
leaves inversion. A cubic in vtune missed the measured points by up to
4.5 fF around that knee and bent back up at the top of the window. A line
plus a logistic step, fitted by a search over the step's centre and width
with least squares for the rest, misses by 2.0 fF at most (measured load in
band 5, tt).

The first test for a band-dependent load compared the bands in percent.
At the top of the window, where the load is 12 fF, a 1.4 fF difference is
already 6 %, though band 3 measured twice differed by up to 1.2 fF. A test
of 3 fF was then tripped by the line bench at tt, where the bands differ by
up to 3.5 fF at 0.28 V, band 0 highest and band 7 lowest with about 1 fF of
scatter on top. That is 0.35 % of what vtune carries with the 0.9 pF
integration capacitor. The test is now 9 fF, 1 % of cint, which moves a
step by under a tenth of the 10 % agreement.
