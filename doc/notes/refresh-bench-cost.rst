The refresh bench was too slow with the whole reference buffer
==============================================================

The first form of the refresh bench took the logic clock timing from a run
of refbuf with its four element stages, div4, both deser4 and the monitor,
and then ran fourteen grants of two logic cycles each through pulse_gen and
the pump with a time step of 0.5 ps. On a loaded machine the timing run
reached 1.2 ns in about 75 s, so its 4.6 ns would have taken five minutes
alone, and a trial of the grant run covered 8.6 ns in 100 s, which put the
whole sweep near ten minutes a corner against three.

Four changes, and eight delays in place of fourteen, brought it to about
150 to 160 s of one core a corner (tt, ss and ff):

* The timing run drives refbuf's stage 3 output from a tap-shaped source and
  keeps only what lies behind it: the tap buffer, the inverter it drives and
  the two devices of the refxl driver, which the bench reads from refbuf's
  netlist. The tap buffer's own output stands for a control tap one element
  ahead of refx, so the bench takes refbuf's last stage to be one element
  delay (15.625 ps), as it is in lock.
* The deser4 and monitor loads are their clock pins alone: four flip-flops
  on refxl, and on clk_logic the two load inverters of the deserializers,
  the monitor's two flip-flops and its and2, and one inverter for the logic.
  clk_logic came 19.45 ps after the control tap against 19.47 ps with both
  deser4 and the monitor in place (tt).
* The grant run limits the time step to 1 ps. Two grants at 0 and 300 ps,
  with clk_logic put 40 ps after the tap for the trial, gave the same counts, reservoir peaks within 0.004 of the swing and vtune
  steps within 0.5 uV of the run at 0.5 ps, in 64 s against 100 s (tt).
* Grants come every five reference periods, not every two logic cycles.
  The logic cycle that div4 would put between them is left out, because
  pulse_gen keeps no state from one grant to the next but the reservoirs
  and vtune. A grant's second slot then runs into the next grant's first,
  and the two form one slot pulse two periods long.

The sweep has eight delays, five of them in the 290 to 380 ps band. The
row's run leaves out the down side, which ``DAMTAP_REFRESH_SIDES=dn``
selects for a run of its own.
