Start-up kick on vtune
======================

The loop decks start with ``uic`` from vtune alone, because no operating
point converges at ff with the pulse generator and the pump in the deck. With
every other node at 0 V, half of the line outputs rise in the first 150 ps,
and their varactors, whose sources and drains sit on vtune, push about
12.6 mV onto cint (whole deck at tt, band 3, from 239.3 to 251.9 mV).

The kick is the same in every run of a deck, so the balance search bisects on
the initial value and reads the phase error only in the second cycle, and the
cycles run ignores its first cycle. The figures never use the initial value as
the vtune of a measurement.
