Where the settling run spends its time
======================================

A profile (perf, 1.5 ns of the settling deck at tt with the band-following
stand-in) put 53 % of the time in the BSIM-CMG model library, 29 % in
ngspice itself (matrix and behavioural sources), 16 % in the maths library
that both call, and under 0.2 % in the XSPICE gates and the dll_ctrl
co-simulation. Over ten reference cycles the deck took 546 time points a
nanosecond, which is the 2 ps step limit, and 4.2 Newton iterations a point.
So the cost is transistor evaluations at the step limit.

Two cuts lose nothing. The stand-in drives its control outputs from ideal
sources, so the 22 spare inverters that ``damtap`` hangs on unused control
taps load nothing the run can see, and nothing reads the 32 phase outputs.
The settling run now leaves the spare gates out of its copy of the top and
holds the phase outputs at vss. On the same ten cycles this took 127.0 s
against 134.3 s and 10590 Newton iterations against 11391 (tt, both run
side by side on a loaded machine, so the times are wall-clock).

A 4 ps step limit was tried and dropped. Over 16 cycles it cut the time
points from 4316 to 3184 and the time from 199 s to 169 s, but the
stand-in's n16 moved by 0.3 ps (10.41 against 10.11 ps of error in the
reset band) and wandered by 0.15 ps from cycle to cycle against 0.03 ps,
which is as large as the ripple the run measures at tt.

Before the transient, the run now measures the neighbour bands, the vtune
load and the dividers two at a time, and calibrates all three bands of the
stand-in in one deck a round instead of one deck for each point.

The whole settling run at tt afterwards took 9.39 s a reference cycle (1877
s of analysis for 200 cycles) and 486 s of preparation, on a machine at a
load of 10 to 12 on 8 cores, with the transistor step check beside it for
its first minutes. The figure before these changes, 6.7 s, came from a CI
run on a quieter machine, so the two are not comparable. The run now also
holds the vtune load run, the calibration of three bands instead of one and
the transistor step check, so as a whole it is further over its 18
core-minute share than before. At tt the walk had already measured bands
3, 4 and 5, so no band table was added.
