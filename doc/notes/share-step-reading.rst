Event step read while vtune still moves
=======================================

The first reading of the pump step in the cycles run took vtune 5 ps before a
share pulse opened and 5 ps after it closed. At tt (band 4, vtune near
0.237 V) it gave 0.068 mV for an up event and 1.60 mV for a down event,
against about 1.0 and 0.5 mV from the ideal formula.

In the whole deck vtune dips by about 1.1 mV toward the end of every share
pulse and comes back 20 to 40 ps after the pulse closes. The share pulses end
at the next reference edge, and the dip lines up with that edge crossing the
four element stages of refbuf, which switch while elements 13 to 16 of the
line are still switching. We take it to be the varactor charge of those
stages on vtune. It is a ripple of the supply of the tuning node and no loss
of charge, since vtune settles at the level that the share sets.

The step is now read from 5 ps before a share opens to 5 ps before the next
share of either kind opens, so the whole half period after the share is
included. The same run then reads 1.15 mV up and 0.52 mV down, and a share
with no share after it is left out.
