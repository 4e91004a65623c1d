The monitor hold's flip window
==============================

The first sign-off run of the hold bench at tt (revision e9e3485) failed on
three of its 24 holds, seeds 3, 7 and 9 at 2.1 GHz, with "the hold does not
cover the flip window".

Cause
-----

A hold keeps every reference edge whose n15, n16, d17n, cn15 and cd17n
edges lie a quarter period inside the run, and the flip-flop deck copies
the waves up to 0.45 periods past the sampled edge. ref leaves refbuf
about 100 ps after the source edge, so the last edge of a hold of three
periods ends its copy past the run's end. Without mismatch at 2.1 GHz
cd17n came late enough that this edge was dropped anyway, but in seeds
whose line was fast at the hold cd17n came about 5 ps earlier, the edge was
kept and its copy could not be made.

Fix
---

A reading is kept only when its flip window also lies inside the run
(``FLIP_READ_SPAN`` in ``damtap.monitor``), so the last two readings of a
hold are always ones whose waves can be copied. The holds of the run that
did not fail read the same edges as before.
