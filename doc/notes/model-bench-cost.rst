Model bench over its budget
===========================

The model bench has a budget of about 6 core-minutes a corner. Its first
run at tt took 1320 s of one core, 1296 s of it in the tables, and the
model itself 24 s (model bench at tt, one ngspice run at a time). The
full line table at the corner took about 4.5 minutes, the two-band line
tables at -40 and 125 °C about 1.5 minutes each, the detector bisection
(8 runs) 50 s, the deser4 deck 2 minutes and div4 10 s. The step and
leakage decks took the rest, about 11 minutes for 7 step points and 4
leakage points at three temperatures, at 15 to 20 s a deck.

The line at the other temperatures was already cut from eight bands to two
(see the model document for its error). The detector offset is bisected
once, after a 0, to 0.1 ps. The rest is still open. The step and leakage
sweeps are the largest share, and fewer points at the two other
temperatures (three step points and two leakage points, scaled like the
line) would save about 6 minutes. The deser4 deck runs 15 logic cycles to
confirm one word alignment, and a shorter deck would serve the model.
