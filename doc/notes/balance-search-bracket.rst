Balance search outside its bracket
==================================

The first balance search of the cycles bench bisected vtune inside ±6 ps of
the lock point that the line table gives. In the whole deck at tt the
detector read "fast" at every probe: the deck's line was about 10 ps faster
than the table at the same initial vtune, partly from the start-up kick on
vtune and partly because the line bench drives the line through inverters,
not through refbuf. The bisection ran to the end of its bracket, and the
cycles run that followed saw no flip and failed, as it must.

The search now takes the phase error it measures in each probe, steps it by
4 ps until the decision flips, and only then bisects. The table serves only
to turn a wanted step of the error into a vtune step.
