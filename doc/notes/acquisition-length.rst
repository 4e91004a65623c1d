Acquisition length at 1.8 GHz
=============================

The settling run stopped after a fixed 144 reference cycles, which left
32 cycles of lock for the ripple when lock came up to 55 ns after the
release. At 1.8 GHz at ff the bench picks band 7, whose lock point lies at
0.19 of vdd, so low that the sweep holds no point 24 ps slow of it, and the
run starts 24 ps fast instead. vtune then falls from 219 to 138 mV by down
events, each a share of vtune itself, about 0.42 mV there. That took 230
down events, frz came at 78.9 ns after the release and lock never came
within the 144 cycles (80 ns at 1.8 GHz).

The length now follows the expected slew (``damtap.top.acquisition_cycles``).
The bench counts the events from the start vtune to the band's lock point
(``slew_events``), each moving vtune by the share of its gap to the rail
that the pump's reservoirs give against cint and the measured line load
(``event_shares``), with d16 read through a cubic as the stand-in reads
it. Fast mode makes two events a reference cycle. The run then takes 24
cycles up to ``pump_en``, the slew cycles times 1.4, the 32 cycles of the
ripple and 8 more. The factor covers the approach to lock and the windows
of fast and fine mode. The runs locked 1.34 (tt, 2.0 GHz), 1.38 (ff,
2.0 GHz) and 1.24 (ff, 1.8 GHz) times their
estimated slew after ``pump_en``. The ff figure at 2.0 GHz takes its lock
time from the CI run of revision c3a10d3 and its estimate from the line's
band 7 run by hand at ff at 2.0 GHz on revision 5ed2f09.

==============================  ===========  ===========
Figure                          tt, 2.0 GHz  ff, 1.8 GHz
==============================  ===========  ===========
revision                        5db6216      9132121
start error (ps)                21.27        -24.24
estimated slew (events)         107          206
reference cycles run            139          209
pump_en after release (ns)      11.61        12.99
frz after release (ns)          42.92        78.89
lock after release (ns)         46.92        83.33
cycles left after the ripple    11           25
==============================  ===========  ===========

At tt at 2.0 GHz the run is five cycles shorter than before, and every
figure that the README gives for the settling run at tt came out the same
to its last digit. At ff at 2.0 GHz the
estimate gives 146 cycles, two more than before, and at ss at 2.1 GHz 147.
