Model bench over its budget
===========================

The model bench has a budget of about 6 core-minutes a corner. Its first
run at tt took 1320 s of one core, 1296 s of it in the tables, and the
model itself 24 s (model bench at tt, one ngspice run at a time). The
full line table at the corner took about 4.5 minutes, the two-band line
tables at -40 and 125 °C about 1.5 minutes each, the detector bisection
(8 runs) 50 s, the deser4 deck 2 minutes and div4 10 s. The step and
leakage decks took the rest, about 11 minutes for 7 step points and 4
leakage points at three temperatures, at 15 to 20 s a deck. In this run
they came from the pump bench's own step and leakage decks, because the
sweeps of damtap.pump were not in the project yet.

The line at the other temperatures was already cut from eight bands to two
(see the model document for its error). The detector offset is bisected
once, after a 0, to 0.1 ps. The steps moved by about 0.2 % from -40 to 125 °C in
that run, so the other two temperatures now take three step points each and
scale the corner's seven, which saves eight decks (about 2.5 minutes). This
has not been run again. Leakage changes twentyfold over temperature and
keeps its four points. The deser4 deck runs 15 logic cycles to confirm one
word alignment, and a shorter deck would serve the model.
