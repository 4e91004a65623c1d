Settling run speed
==================

The first settling deck, with the transistor ``div4`` and ``deser4`` and a
1 ps maximum step, took 24 s a reference cycle at tt. ngspice spent 47 of 54
seconds loading the matrix, about 11 ms an iteration for some 650 BSIM-CMG
devices, with 3.8 iterations a time point and one time point a picosecond.
The XSPICE bridges set trtol to 1, but restoring it with ``xtrtol`` changed
nothing, because the edges and the step limit, not the truncation error, set
the step.

The stand-ins of ``div4`` and ``deser4`` remove about 330 devices, and a 2 ps
maximum step halves the time points. Together they bring the settling run to
about 9 s a reference cycle at tt. The cycles run keeps the 1 ps step, because
its static error is read to a fraction of a picosecond.
