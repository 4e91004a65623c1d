Step runs too short a lead-in at ss
===================================

To save reference cycles, the step runs were cut to three logic cycles of
fast mode before the step, because at tt the error had reached its steady
dither 2.5 ns after ``pump_en``. The loop bench at ss then failed both
steps with "the loop had not settled within 1.5 ps before the step".

At ss the stand-in starts 2.25 ps from lock at the table's lock point (its
fit error in band 1 is 0.89 ps), and fast mode slews that off at about
0.25 ps a reference cycle, so the error reaches its dither (-0.2 to -0.4 ps)
only about 5 ns after ``pump_en``. Three logic cycles put the step 6 ns
after ``pump_en``, and the eight errors before it still held -1.55 and
-1.32 ps.

The step runs are back at five logic cycles of fast mode before the step,
as before the cut, which had passed at tt, ss and ff. With the earlier
reset release a step run is now 133 reference cycles. That setting has not
been run in full yet.
