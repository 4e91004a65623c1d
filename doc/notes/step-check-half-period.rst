Step check at 1.8 GHz
=====================

The step check runs the pump and pulse_gen once on the transistor line and
once on the stand-in, three reference periods of up shares and three of
down shares, and compares the steps as shares of the reservoir swing. Each
step was read from vtune 20 ps before the share to 100 ps after it. The
loop bench at 1.8 GHz at ff, run once before ``make settle-range`` (the
bench ``loop_1g8`` of ``benches/settle_range.toml`` on revision 9132121),
printed a mismatch of 14.43 %, against 1.46 % at tt at 2.0 GHz (revision
5db6216). The transistor line read 0.650 mV up and 0.588 mV down
an event, the stand-in 0.743 and 0.504 mV.

The transistor line's edges put charge on vtune through its varactors
within every half period, and the stand-in's vtune load is a plain
capacitance. A reading 120 ps plus the share's width after the first one
holds a part of that swing, a part that depends on where the line's edges
fall in the half period, so on the period. On the line the up steps read
0.594 and 0.691 mV in turn, where the stand-in read 0.74 mV every time.

The step check now reads vtune a second time one half period after the
first reading, just before the next share, at the same point of the
line's cycle. The settling run's own common step was already read that
way. Read again from the same waves, the transistor line gives 0.748 and
0.506 mV at ff at 1.8 GHz and the mismatch is 0.73 %, and at tt at 2.0 GHz
0.683 and 0.494 mV and 0.19 %. The step check prints no row, so no row
moved at 2.0 GHz.
