Replica clock slower than a tap buffer
======================================

The first whole-deck balance search at tt put the flip of ``early_a`` at a
phase error of -3.3 ps (band 3, flip between -3.54 and -3.01 ps), against the
1 ps that the static-error budget allows for the systematic part.

The detector compares ``cn16``, which is ``n16`` through a control tap buffer,
with ``ref_ra``, which is ``ref`` through an equal tap buffer. The buffers are
equal, but their inputs are not. A line tap is loaded by varactors and has a
slow edge, while ``ref`` comes from the strong reference buffer. In the whole
deck at tt the tap buffer took 9.8 ps from ``n16`` and the replica 7.4 ps from
``ref``, so ``ref_ra`` rose 2.4 ps early, and the flip-flop's own offset added
the rest.

Each replica input now sees its tap buffer through 8 kOhm (scaled by
``res_scale``) and its wire, which slows its edge to that of a tap. With 6 kOhm
the two rising delays matched within 0.1 ps (9.90 against 9.82 ps), and 8 kOhm
also takes up the flip-flop's part. The cycles run measures what is left as
the static error at every corner.
