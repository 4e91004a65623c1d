dll_ctrl, first revision
========================

``dll_ctrl`` (``rtl/dll_ctrl.sv``) runs the lock sequence of the loop on
``clk_logic`` at 500 MHz. Each logic cycle it gets the last four decisions of
each detector from the two deserialisers, eight decisions in all, where a 1
means the line is fast and the pump must move vtune down. It holds vtune at
mid-supply for a while, runs fast mode until the decisions dither around the
balance point, freezes the reservoirs (``frz``), sets ``lock`` and from then on
tracks drift with single refresh steps. This revision holds the band at its
preset code, keeps ``error`` at 0 and does not use ``lol_hit``. The band walk,
rail detection, the loss-of-lock count and the register block come later.

Sequence
--------

``rst_n`` resets every flop at once and is released through a two-flop
synchronizer, so the first active edge is the third rising edge after the
release. The states are:

.. list-table::
   :header-rows: 1
   :widths: 10 8 50

   * - State
     - Code
     - Outputs and exit
   * - PRESET
     - 0
     - ``preset`` is asserted for exactly ``preset_cycles`` cycles (none when
       it is 0), ``pump_en`` is low and the band is loaded from
       ``band_preset``. PRESET always lasts one cycle more than the preset
       pulse.
   * - FAST
     - 1
     - ``pump_en`` high. Left at the end of a window that completes K windows
       in a row holding both decision values, with y inside DCTH ± DELTA
       (bounds included).
   * - FINE
     - 2
     - ``frz`` high. Left at the end of the first window that holds both
       values.
   * - LOCK
     - 3
     - ``lock`` and ``frz`` high. Held until reset.

"Both values" is judged over all eight decisions of every cycle in the window,
``early_a`` and ``early_b`` together. So lock is seen when ``early_a`` changes
sign, and also when the loop parks at ``early_b``'s edge of the detector's
dead zone, where ``early_a`` never changes and only ``early_b`` toggles.

Drift tracking runs in FINE and LOCK. A window whose decisions are all 0 (the
line is slow) or all 1 counts as one-sided. After R one-sided windows in a row
on the same side, ``refresh_up`` (all 0) or ``refresh_dn`` (all 1) is asserted
for exactly one logic cycle and the count starts again. A window holding both
values, or one-sided on the other side, restarts the count.

Every output comes straight from a flop, so it changes once a cycle just after
the rising edge of ``clk_logic``. ``pd_a`` and ``pd_b`` are sampled on that
same edge.

Duty tracker
------------

Each window of W logic cycles counts the up decisions (the zeros) among its 8W
decisions, and the tracker filters their share x with y += (x - y) >> λ. To
avoid a divider, we keep y in decisions per window rather than as a share: the
``duty`` output is y x 8W with 8 fractional bits, so the share is
``duty / (2048 W)``. DCTH and DELTA are shares in units of 1/256 and are scaled
by 8W for the comparison. The shift truncates toward minus infinity, so y can
settle up to 2^λ - 1 units of 1/(2048W) short of a rising x.

For example, with W = 4 and DCTH = 128 the tracker starts at y = 1/2
(``duty`` = 4096). A window of all zeros (x = 1) with λ = 2 moves it to 5/8
(5120), and a window of all ones then moves it to 15/32 (3840). y is loaded
with DCTH in PRESET, where vtune sits at mid-supply.

Settings
--------

The settings are inputs, to be driven by the register block. The package
``dll_ctrl_settings`` at the top of ``rtl/dll_ctrl.sv`` holds both sets.

.. list-table::
   :header-rows: 1
   :widths: 20 10 10 10 40

   * - Input
     - Symbol
     - Default
     - Shortest
     - Range
   * - ``window_length``
     - W
     - 48
     - 2
     - 1 to 255 cycles, 0 acts as 1
   * - ``fast_windows``
     - K
     - 4
     - 2
     - 1 to 15, 0 acts as 1
   * - ``refresh_windows``
     - R
     - 2
     - 2
     - 1 to 15, 0 acts as 1
   * - ``lambda``
     - λ
     - 2
     - 1
     - 1 to 3, 0 acts as 1
   * - ``duty_threshold``
     - DCTH
     - 128 (1/2)
     - 128
     - units of 1/256
   * - ``duty_delta``
     - DELTA
     - 96 (3/8)
     - 96
     - units of 1/256
   * - ``preset_cycles``
     - 
     - 32
     - 0
     - 0 to 255 cycles
   * - ``band_preset``
     - 
     - 3
     - 3
     - 0 to 7

On a clean dither the default set needs 33 cycles of PRESET, 192 cycles of
fast mode and 48 more to lock. The shortest set needs one cycle of PRESET and
6 cycles from FAST entry to lock (two fast windows and one fine window), that
is 12 ns.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 10 60

   * - Port
     - Width
     - Function
   * - ``clk_logic``
     - 1
     - 500 MHz logic clock from div4
   * - ``rst_n``
     - 1
     - Reset, active low, asserted asynchronously
   * - ``pd_a``, ``pd_b``
     - 4 each
     - ``early_a`` and ``early_b`` of the last four reference cycles, bit 0
       oldest
   * - ``lol_hit``
     - 1
     - Monitor trip, not used in this revision
   * - ``band``
     - 3
     - Band code, reset value 3, then ``band_preset``
   * - ``preset``
     - 1
     - Holds vtune at mid-supply
   * - ``pump_en``
     - 1
     - Pump enabled (FAST, FINE and LOCK)
   * - ``frz``
     - 1
     - Fine mode, only ``upx`` and ``dn`` move charge
   * - ``refresh_up``, ``refresh_dn``
     - 1 each
     - One-cycle refresh request, one precharge
   * - ``lock``
     - 1
     - Lock detected
   * - ``error``
     - 1
     - Held at 0 in this revision
   * - ``state``
     - 3
     - State code, for benches
   * - ``duty``
     - 19
     - Tracker output y, in the unit given above

Co-simulation in ngspice
------------------------

``rtl/dll_ctrl_cosim.sv`` ties the shortest set and packs the ports into one
input vector (``clk_logic``, ``rst_n``, ``pd_a[3:0]``, ``pd_b[3:0]``,
``lol_hit``) and one output vector (``band[2:0]``, ``preset``, ``pump_en``,
``frz``, ``refresh_up``, ``refresh_dn``, ``lock``, ``error``, ``state[2:0]``),
because the Icarus shim maps ports by position and the first node of a d_cosim
vector is the most significant bit. ``make rtl`` compiles it into
``build/rtl/dll_ctrl_cosim.vvp`` and writes ``build/rtl/dll_ctrl_cosim.param``,
which gives that file's absolute path, since vvp opens it from the run folder.

``spice/dll_ctrl_cosim.sp`` holds the subcircuit::

   .subckt dll_ctrl_cosim clk_logic rst_n pd_a0 pd_a1 pd_a2 pd_a3 pd_b0 pd_b1 pd_b2 pd_b3 lol_hit
   + band0 band1 band2 preset pump_en frz refresh_up refresh_dn lock error vdd vss

Inputs are sliced at the middle of ``vdd`` and ``vss`` with 1 ps of delay.
Outputs swing from ``vss`` to ``vdd`` with 10 ps edges and cross mid-swing
about 30 ps after the clock does (24 ps of d_cosim delay and half the ramp),
which stands for the output flops and their drivers. The state code can be
probed at ``state2``, ``state1`` and ``state0`` inside the instance. The
bridges and output sources are ideal, so the subcircuit adds no wire load of
its own.

A bench needs ``make rtl`` to have run and one line::

   .include "<project root>/spice/dll_ctrl_cosim.sp"

The subcircuit file includes the parameter file by a path relative to itself.
Two things to watch: words on ``pd_a`` and ``pd_b`` must change a few
picoseconds or more after the rising edge of ``clk_logic``, as a deserialiser
flop's would, and a top-level net named ``error`` makes ``damtap.spice.run``
report a failure, because the initial solution it logs prints node names at
the start of a line. Our deck names that net ``ctrl_error``.

Verification
------------

``tests/test_rtl.py`` runs three checks through ``rtl/rtl.mk``:

.. list-table::
   :header-rows: 1
   :widths: 25 65

   * - Check
     - What it covers
   * - ``tb/dll_ctrl_tb.sv`` in Icarus
     - Reset values before any clock edge and no unknown output at any
       falling edge, with unknown words during preset. Preset length, with
       and without a preset. Tracker values for a known word stream at λ = 1,
       2 and 3. The end of fast mode at the K-th window, a restart of the
       count after a one-sided window, and y just below and above the duty
       window. Refresh after frz, one cycle wide and of the right sign, and
       the restart of its count. Lock when ``early_a`` changes sign, within a
       word and between words, and when ``early_a`` stays 0 while ``early_b``
       toggles. The cycle counts of both settings. Asynchronous reset from
       lock. The bench prints a last line "N passed, N failed".
   * - Yosys generic synthesis
     - No latch, no combinational loop, and every flop with an asynchronous reset
   * - ``tb/dll_ctrl_cosim.cir`` in ngspice
     - The subcircuit with an ideal 500 MHz clock and scripted words: PRESET,
       FAST, FINE and LOCK with their state codes, band code 3, 30 ps output
       delay, and exactly one refresh up and one refresh down, each one cycle
       wide, at the expected edges
