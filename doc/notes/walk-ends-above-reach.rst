Walk ends in a band whose lock point lies beyond the rail
=========================================================

In the model bench at ss (tables from the model bench at ss, model), two of
the ten ramp runs never locked in the 20000 logic cycles (40 µs) before
their ramp: 2.0 GHz at 2.5 °C, which walked to band 6, and 2.1 GHz at
45 °C, which walked to band 4. In both, fast mode drove vtune to the supply
(0.665 V) and held it there with the decisions one-sided, so the loop
neither locked nor raised the error bit. The error stayed near +30 and
+24 ps.

The walk judges every band at mid-vtune and, walking toward heavier bands,
stops in the first band whose vote is slow. That band's lock point lies
above mid-vtune, and where the tuning curve is flat at the top (the design
note on heating in lock gives the curves) it lies beyond the rail. Fast
mode then never sees both decision values, so neither the end of fast mode
nor re-centring acts, and rail detection runs only in bands 0 and 7.

Nothing is changed here, since the fix belongs to dll_ctrl or the line. A
rail count in every band that steps the band once toward the lighter side,
or a walk that ends in the band whose vote is fast when the next is slow,
are candidates, and neither has been tried. The runs count as lock losses in
``drift_lock_losses``.
