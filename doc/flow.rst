OpenROAD flow of dll_ctrl
=========================

dll_ctrl goes through the stock OpenROAD-flow-scripts flow of the asap7
platform, from the SystemVerilog to a routed block with timing at the slow
and the fast corner. We keep no flow of our own: ``flow/run.sh`` calls the
ORFS Makefile in ``$FLOW_HOME`` with ``flow/config.mk`` and
``flow/dll_ctrl.sdc``, and every ORFS file it writes lands in the run folder
given to it (``build/flow/orfs`` for ``make flow``, ``$SIGNOFF_DIR/flow/orfs``
for the flow bench). The script deletes that folder first, because ORFS takes
a step whose log exists as done, even after the step failed (design note on
the slack at each corner from the flow's final step).

The run synthesises with Yosys, places, builds the clock tree, routes, fills
and writes the final report and the GDS, in about 11 minutes on two threads.
Final timing uses the OpenRCX extraction of the routed block. The GDS, DEF and
ODB stay in the run folder and are never committed. The flow's own
``make lvs`` fails as installed, so the run ends at ``finish`` and LVS is
left out.

Settings
--------

==========================  ===============================  ==============================================
Variable                    Value                            Why
==========================  ===============================  ==============================================
SYNTH_HDL_FRONTEND          slang                            read_slang is built into this Yosys, and the
                                                             RTL holds a package and SystemVerilog types
CORNER                      WC                               the platform's default is the fast corner, so
                                                             synthesis would map for the wrong one
CORNERS                     slow fast                        timing and repair at both corners in one run
SLOW_LIB_FILES              $(WC_NLDM_LIB_FILES)             SS libraries, 0.63 V, 100 °C
FAST_LIB_FILES              $(BC_NLDM_LIB_FILES)             FF libraries, 0.77 V, 25 °C
HOLD_SLACK_MARGIN           20 (ps)                          hold repair leaves 20 ps at the fast corner
BUFFER_PORTS_ARGS           -inputs                          an output buffer costs the refresh outputs
                                                             25 ps of their 250 ps
CORE_UTILIZATION            40                               one block, no macros, room for hold buffers
PLACE_DENSITY               0.60
POST_FINAL_REPORT_TCL       flow/corners.tcl                 worst paths at each corner (see Figures)
NUM_CORES                   2 (at most)                      the flow runs beside the simulations
==========================  ===============================  ==============================================

The cells are the platform's default RVT set. Note that the library corners
are not the project's: the SS libraries are characterised at 0.63 V and
100 °C, against 0.665 V and 125 °C at our ss, and the FF libraries at 0.77 V
and 25 °C, against 0.735 V and -40 °C at our ff.

Constraints
-----------

The SDC is in ps and fF, as the asap7 libraries are. ``clk_logic`` is a
2000 ps clock, and every delay is given against it.

===========================================  ==========================  ======================================
Ports                                        Delay                       Source
===========================================  ==========================  ======================================
``pd_a``, ``pd_b``                           input, falling edge, max    deser4's word register, loaded at the
                                             100, min 30                 falling ``clk_logic`` (58 ps at ss,
                                                                         34 ps at ff in the digital bench)
``lol_hit``                                  input, max 100, min 15      the monitor's collecting flop on the
                                                                         rising ``clk_logic``
``bus_address``, ``bus_write_data``,         input, max 400, min 0       the host bus, synchronous to
``bus_write``                                                            ``clk_logic``
``rst_n``                                    false path                  asynchronous, through the two-flop
                                                                         synchronizer
``refresh_up``, ``refresh_dn``               output, max 1750, min 0     must reach pulse_gen within 250 ps of
                                                                         the rising ``clk_logic``
other outputs                                output, max 400, min 0      held for many cycles
every output                                 2 fF load
===========================================  ==========================  ======================================

The refresh outputs' output delay is the period less 250 ps, so their slack
is what is left of the 250 ps at each corner. On-chip variation is a derate
of 0.95 early and 1.05 late on cell and net delays (``set_timing_derate``).

Figures
-------

The flow bench (``benches/flow.py``, readers in ``damtap.flow``) runs the
script and reads every figure from what the flow wrote:

* ``router_violations``: the last ``Number of violations`` of the detailed
  router's log, and its DRC report must be empty exactly when it is 0.
* ``derate_pct``: the smallest derate of cell and net delays, early and late,
  in the final SDC that OpenSTA wrote back (``6_final.sdc``). OpenSTA writes
  a derate that holds for cells and nets alike as one line without a type.
* slack at each corner: ``flow/corners.tcl`` lists the worst path of each
  path group (``clk_logic`` and ``asynchronous``) with ``report_checks
  -corner``, for setup and hold, and the bench takes the least. The least of
  both corners must agree with the worst setup and hold slack of the flow's
  own final report (``6_finish.rpt``) within 0.01 ps.
* ``refresh_delay_slow_ps``: the data arrival at ``refresh_up`` and
  ``refresh_dn`` after the rising ``clk_logic`` at the slow corner, the later
  of the two. It includes the clock tree.

A missing report or section, a line it cannot parse, a path timed at another
corner, a capture edge that is not 2000 ps for setup (a report in ns) or a
failed step fails the bench.

Run of revision 8460b60 (``signoff sim signoff/damtap.toml flow --corner
tt``), 233 flops and 3488 cells after synthesis:

==========================  ========  ========  ===================================
Figure                      Limit     Result    Status
==========================  ========  ========  ===================================
router_violations           0         0         met
derate_pct                  ≥ 5       5.000     met
setup_slack_slow_ns         ≥ 0       -1.0478   missed (pending)
hold_slack_slow_ns          ≥ 0       0.0624    met
setup_slack_fast_ns         ≥ 0       0.0069    met
hold_slack_fast_ns          ≥ 0       0.0203    met
refresh_delay_slow_ps       ≤ 250     251.2     missed, part of setup_slack_slow_ns
==========================  ========  ========  ===================================

The bench took 659 s of wall time and 1146 s of CPU on a loaded machine.
Three runs of the same settings gave the same figures to the last digit.

Setup at the slow corner misses by about 1 ns on the paths from ``pd_a`` and
``pd_b``, which get only half a cycle because deser4 loads its words at the
falling ``clk_logic``. The refresh outputs miss their 250 ps by about 1 ps,
of which 128 ps is the clock tree. Both need a change of the RTL that the
logic and loop benches must see (design note on setup at the slow corner).
