Fourth drift attempt: a narrower centre window
==============================================

The heating ramp with the least tuning room at ss, -40 to 40 °C at
1.815 GHz, starts in band 7 at 0.345 of vdd and ends 5.91 ps slow (see the
note on the ramps with the least tuning room). Band 7 is the heaviest band,
so the only way to start that ramp lower in vtune is to re-centre to band 6
sooner, which the top of the centre window decides. This attempt narrows the
window from 99..129 to 104..124 of full scale (vtune about 0.27 to 0.33 of
vdd in place of 0.25 to 0.35). It is a change of the lock point's rule, so
it was written up and read by one reader with no part in it before it was
to be built. The reading (design review, D1 to D7) found that the window
was chosen on too small an offset of y and with about one count to spare,
so the change is not in the design: dll_ctrl keeps 99..129, and the figures
below come from a trial with the window written over the bus.

Choosing the window
-------------------

The survey of ``damtap.ramps`` was run with the window's edges as the trial
values less 0.014, the offset by which y read above its balance under
cocotb, on a 5 MHz and 2.5 °C grid (model bench tables, model). Least room
on paper, heating and cooling:

=========  ===============  ===============  ===============
Window     tt               ss               ff
=========  ===============  ===============  ===============
99..129    +2.10 / +1.63 %  -1.00 / -0.18 %  +4.42 / +3.92 %
99..122    +3.59 / +0.72 %  +2.18 / -0.18 %  +6.16 / +2.03 %
102..124   +3.22 / +1.06 %  +1.79 / +0.76 %  +5.70 / +2.57 %
104..124   +3.22 / +1.06 %  +1.79 / +0.88 %  +5.70 / +2.57 %
=========  ===============  ===============  ===============

Lowering the top alone moves the worst heating case at ss from band 7 to
band 6 but leaves the cooling case, which starts at the bottom of the
window in band 2. Raising the floor as well moves the coldest lock points
up. 104..124 is the narrowest of these and leaves room on both sides at
every corner.

Trial
-----

``benches/least_room_ramps.py --run --window 104 124`` on the tables of the
model bench runs (ss from revision 6ef8824, tt and ff from revision
c66a38f), model, dll_ctrl under cocotb with DUTY_WINDOW written to
0x7C686080 after reset. Each case below is the one confirmed by dll_ctrl's
acquisitions, and the last two columns are its ramp run over a million
logic cycles.

.. list-table::
   :header-rows: 1
   :widths: 8 10 40 10 16

   * - Corner
     - Ramp
     - Case
     - Room
     - Worst error
   * - tt
     - heating
     - -40 to 40 °C, 1.946 GHz, band 7 at 0.329 of vdd
     - +3.17 %
     - -0.38 ps
   * - tt
     - cooling
     - 40 to -40 °C, 1.800 GHz, band 5 at 0.265 of vdd
     - +1.06 %
     - -0.42 ps
   * - ss
     - heating
     - -40 to 40 °C, 1.856 GHz, band 6 at 0.322 of vdd
     - +1.73 %
     - +0.31 ps
   * - ss
     - cooling
     - 40 to -40 °C, 1.870 GHz, band 2 at 0.245 of vdd
     - +0.09 %
     - +0.36 ps
   * - ff
     - heating
     - -40 to 40 °C, 2.034 GHz, band 7 at 0.336 of vdd
     - +5.74 %
     - -0.37 ps
   * - ff
     - cooling
     - 40 to -40 °C, 1.895 GHz, band 5 at 0.252 of vdd
     - +2.43 %
     - -0.53 ps

No ramp changed band or lost lock. With the design's window the same runs
read +5.91 ps at ss and at most 1.18 ps elsewhere. The cooling room at ss
stays thin: band 2 locks at 0.245 of vdd, below the trial window, because y
reads high there and the walk's band is kept.

The trial ran the least-room search and its two ramps only. The lock-time
runs, the step runs at the new window ends, the step table over the
narrower window and the logic bench were not run with it, and they are
what the change moves besides the drift rows.
A lock point between 0.33 and 0.35 or between 0.25 and 0.27 of vdd would
take one more re-centring run, about 0.4 µs, against 1092 ns of lock time
at ss today and a limit of 2000 ns.

What the reading found
----------------------

The survey took y at most 0.03 above its balance, and the window study took
0.014. The trial's own cooling pick at ss kept band 2 with a balance of 96.4
against the floor of 104, so y read at least 0.030 high there, and cases at
1.860 to 1.868 GHz with negative cooling room may be kept as well (D1). The
least-room search now reads y at every acquisition and widens its margin to
what it sees. At ss from -40 °C the trial's top moves band 7 at 1.800 and
1.805 GHz to band 6 only by the offset, on balances of 122.6 and 123.9, and
band 7 at -40 and 27 °C is scaled from band 2 with up to 1.46 ps of error
(D2). The window is narrower than the step between adjacent bands, so lock
points still fall outside it, while the step checks would shrink to its
ends (D3). The 5.91 ps is the cubic fit's value at 0.9 of vdd, which turns
back above its lowest point of 279.2 ps (D4). The lowest point alone still
leaves the line 3.7 ps short, so the heating case needs a fix either way.

Before a window is chosen again, the model's line needs the monotone fit at
every temperature (the bench keeps the measured table of its own corner
only) and bands 6 and 7 measured at -40 and 27 °C, and the window must hold
the offsets the acquisitions measure. A rule that leaves band 7 for band 6
whenever y lies above about 0.45 is the other candidate the reading named,
and a change of the varactors the only device-level one. None was tried.
