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
already 6 %, which is no more than the measurement repeats (band 3 measured
twice differed by up to 1.2 fF). The test is now in fF, 3 fF, which is
about 0.3 % of what vtune carries with the 0.9 pF integration capacitor.
