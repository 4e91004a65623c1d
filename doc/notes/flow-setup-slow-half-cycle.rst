Setup at the slow corner: the decision words get half a cycle
=============================================================

The flow closes dll_ctrl at the fast corner (6.9 ps of setup slack) and
misses by 1048 ps at the slow one. Every failing path starts at ``pd_a`` or
``pd_b``. deser4 loads its word register at the falling ``clk_logic``, so a
word arrives 1000 ps plus its delay after the rising edge (58 ps at ss in
the digital bench, 100 ps in the SDC), and dll_ctrl samples it at the next
rising edge. In that half cycle the word passes the count of up decisions,
the window total, the tracker's ``y += (x - y) >> lambda`` with its 19-bit
add, the compare against the duty window and the state decision. At the
library's SS corner (0.63 V, 100 °C) with the 5 % derate that chain takes
2028 ps from ``pd_a[1]`` to ``band[1]``, against 980 ps from the word's
arrival to the capture edge. Sizing and buffering cannot halve it, so the
flow's repair stops with 92 endpoints still failing.

The refresh outputs miss their 250 ps by a little: ``refresh_dn`` arrives
251.2 ps after the rising ``clk_logic`` at the slow corner. Of that, 128 ps
is the clock tree, 99 ps the flop and 25 ps the inverter behind its QN
output. An output buffer put 25 ps more on it in the first run, so the flow
now buffers only the inputs.

Neither is mended in the RTL yet, since both change the logic's timing that
the logic bench, the model bench and the settling run rely on, and those
must run again with it. The ways we see:

* Register the eight decisions at the rising ``clk_logic`` and run the
  tracker a cycle later. This gives the whole cycle to the chain and adds
  one logic cycle (2 ns) of latency to every decision, which the loop model
  must then carry.
* Keep the word's timing and split the chain instead: register the count
  and the window total, and let the tracker and the state decision work on
  them in the next cycle.
* Clock the refresh flops from the root of the clock tree, or give the flow
  a clock latency budget for them, so that the tree's 128 ps no longer sits
  in their 250 ps.
