Clock start read as a falling edge
==================================

The first closed-loop run under cocotb stopped at 0 ns with a ``ValueError``:
the output vector of dll_ctrl held unknown bits when the coroutine read it.
The wrapper starts ``clk_logic`` with ``initial clk_logic = 1'b0``, and the
step from unknown to 0 at time zero counts as a falling edge. The coroutine
waits for falling edges, so it woke at 0 ns, before the reset that cocotb
drives at time zero had reached the flops.

The test now waits for the first rising edge (1 ns) before its first cycle,
so every cycle read is 2 ns after a rising edge and after the reset. The
Icarus reset test still covers unknown outputs, since the loop reads the
vector as an integer.
