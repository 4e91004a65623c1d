Damtap datasheet
================

Damtap is a delay-locked loop that turns a 2.0 GHz reference (1.8 to
2.1 GHz) into 32 clock phases spaced T/32, 15.625 ps at 2.0 GHz, for the
samplers of a serial-link receiver. Sixteen pseudo-differential delay
elements, tuned by vtune and by a 3-bit band code, lock their total delay
to half a reference period, so the true and complement taps together give
the 32 phases. The pump corrects vtune in fixed packets of charge. A small
reservoir is precharged to a rail and then shared with the integration
capacitor (cint 1.35 pF, cup 1.4 fF, cdn 3.1 fF), so the loop locks by
counting charge-sharing events. A controller in SystemVerilog (dll_ctrl,
500 MHz) picks the band, runs the pump fast until the detector decisions
dither, then freezes the reservoirs, sets ``lock`` and tracks drift with
single refresh steps. The IP is built on ASAP7 LVT FinFETs at 0.7 V and is a
pre-layout design on predictive models.

::

   refin ─► refbuf ─► ref / refx ─► delay_line: 16 elements + dummy ─► p1..p16, n1..n16, d17n
                │                      ▲ vtune   ▲ band[2:0]            │ two equal tap buffers a tap
                │ 4 element stages     │         │                      ├─► phase path ─► phase[31:0] ─► lane samplers
                │                      │         │                      └─► control path
                ├─► bbpd (early_a at ref, early_b at refx) ◄────────────┤ n16, p16
                ├─► monitor (n15 must read 1, d17n must read 0) ◄───────┤ n15, d17n ─► lol_hit
                │                      │
                │          pump ◄── pulse_gen ◄── taps, early_a, early_b, frz, refresh, slot
                │   (cint, cup, cdn)
                ├─► div4 ─► clk_logic (500 MHz), slot
                └─► deser4 x2 ─► pd_a[3:0], pd_b[3:0] ─► dll_ctrl ─► band, preset, pump_en, frz, refresh, lock, error
                                                           ▲ register bus

Phase j is p(j+1) for j below 16 and n(j-15) above, so in lock phase j
rises (j+1)·T/32 after ref at the line input, and phase 31 rises with the
next ref. Every phase passes through the same tap buffer and phase buffer,
so the common buffer delay does not change the spacing.

Ports
-----

Damtap comes as two views, the analog top (``damtap`` in
``spice/damtap.sp``) and the controller (``dll_ctrl`` in
``rtl/dll_ctrl.sv``), which the integration joins. The ports of the IP are
these.

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 62

   * - Port
     - Dir
     - Width
     - Function
   * - ``refin``
     - in
     - 1
     - Reference clock, 1.8 to 2.1 GHz, full CMOS swing, 50 % duty cycle
   * - ``ph0`` .. ``ph31``
     - out
     - 32
     - Phase outputs, each sized for one lane sampler clock input
   * - ``clk_logic``
     - out
     - 1
     - Reference divided by 4 (500 MHz at 2.0 GHz), clock of dll_ctrl and of its register bus
   * - ``rst_n``
     - in
     - 1
     - Reset of dll_ctrl, active low, asserted asynchronously and released through a two-flop synchronizer
   * - ``bus_address``
     - in
     - 3
     - Register address
   * - ``bus_write_data``
     - in
     - 32
     - Write data, taken with ``bus_write`` at a rising ``clk_logic``
   * - ``bus_write``
     - in
     - 1
     - Write enable
   * - ``bus_read_data``
     - out
     - 32
     - Register addressed at the last rising ``clk_logic``
   * - ``lock``
     - out
     - 1
     - Loop locked
   * - ``error``
     - out
     - 1
     - Rail error: no band reaches the reference, the pump is stopped
   * - ``vdd``, ``vss``
     - supply
     - 1 each
     - 0.7 V supply and ground

The two views are joined by these nets, which the integration routes and
nothing else drives:

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Net
     - From
     - Function
   * - ``band0`` .. ``band2``
     - dll_ctrl
     - Band code, band 0 the fastest
   * - ``preset``
     - dll_ctrl
     - Holds vtune at 0.30 of vdd
   * - ``pump_en``, ``frz``
     - dll_ctrl
     - Pump on, fine mode (only ``upx`` and ``dn`` move charge)
   * - ``refresh_up``, ``refresh_dn``
     - dll_ctrl
     - One-cycle request for one precharge. It must reach the analog top
       within 250 ps of the rising ``clk_logic`` at ss, or it gives two
   * - ``pd_a0`` .. ``pd_a3``, ``pd_b0`` .. ``pd_b3``
     - analog top
     - Last four decisions of each detector, bit 0 oldest
   * - ``lol_hit``
     - analog top
     - Monitor trip in the last logic cycle
   * - ``clk_logic``
     - analog top
     - Logic clock

``dll_ctrl`` also has a ``state`` output (3 bits, the state code) for
benches.

Registers
---------

The bus is synchronous to ``clk_logic``. Data are 32 bits wide, unused bits
read 0 and writes to read-only fields are ignored. The dll_ctrl document
describes the sequence that the fields control.

.. list-table::
   :header-rows: 1
   :widths: 16 8 18 10 48

   * - Register
     - Bits
     - Field
     - Reset
     - Function
   * - 0 CTRL
     - 0
     - enable
     - 1
     - 0 holds the controller idle, 1 runs the sequence
   * -
     - 1
     - start
     - 0
     - Writing 1 restarts the sequence and clears error, lock and frz, reads 0
   * -
     - 2
     - walk
     - 1
     - Band walk, re-centring and rail steps on
   * -
     - 5:4
     - hold
     - 0
     - Mode hold: 0 none, 1 preset, 2 fast, 3 fine
   * -
     - 9:8
     - λ
     - 2
     - Shift of the duty tracker, 1 to 3 (0 acts as 1)
   * -
     - 23:16
     - PRESET_CYCLES
     - 32
     - Length of the preset pulse in logic cycles
   * - 1 STATUS
     - 2:0
     - state
     - 0
     - 0 preset, 1 fast, 2 fine, 3 lock, 4 walk, 5 error, 6 idle
   * -
     - 3, 4, 5
     - frz, lock, error
     - 0
     - Read-only copies of the outputs
   * -
     - 6
     - lost
     - 0
     - Sticky loss of lock, cleared by writing 1
   * -
     - 10:8
     - band
     - 3
     - Band in use, read-only
   * - 2 BAND
     - 2:0
     - preset band
     - 3
     - Band loaded at preset, where the walk starts
   * -
     - 10:8
     - band
     - 3
     - Band in use, read-only
   * - 3 DUTY_WINDOW
     - 7:0
     - DCTH
     - 128
     - Centre of the tracker window in 1/256 (1/2)
   * -
     - 15:8
     - DELTA
     - 96
     - Half width of the tracker window (3/8)
   * -
     - 23:16
     - centre low
     - 99
     - Band re-centred one step heavier below this share (vtune near 0.25 of vdd)
   * -
     - 31:24
     - centre high
     - 129
     - Band re-centred one step lighter above this share (vtune near 0.35 of vdd)
   * - 4 WINDOWS
     - 7:0
     - W
     - 48
     - Tracker window in logic cycles (0 acts as 1)
   * -
     - 11:8
     - K
     - 4
     - Windows in a row holding both decision values that end fast mode
   * -
     - 17:12
     - SETTLE
     - 16
     - Cycles after a walk step before the next vote
   * -
     - 23:18
     - VOTE
     - 32
     - Vote window of the walk in cycles
   * -
     - 25:24
     - REFRESH_WORDS
     - 1
     - One-sided decision words that request a refresh, 1 to 3
   * -
     - 27:26
     - REFRESH_HOLD
     - 2
     - Cycles not counted after a refresh, 1 to 3
   * -
     - 31:28
     - RAIL
     - 8
     - Rail count in units of 32 cycles
   * - 5 LOL_COUNT
     - 15:0
     - count
     - 0
     - Logic cycles with a monitor trip in lock, saturating, cleared by any write
   * - 6 DUTY
     - 18:0
     - y
     - 0
     - Tracker output, y·8W with 8 fractional bits, read-only
   * - 7 ID
     - 31:0
     - identifier
     - 444D0002
     - Design identifier, read-only

WINDOWS sets the scale of DUTY, so it should be written while the
controller is idle or be followed by a start.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - Reference
     - 1.8 to 2.1 GHz, 2.0 GHz nominal, 50 % duty cycle. The complement
       phases follow the falling edge of ``refin``, so a duty error moves
       them against the true phases, and the loop can hold ``n16`` up to
       twice that error from ``ref``. A reference of 49 % or 51 % duty fails
       the static phase error or the phase spacing (schematic runs of the
       whole analog top with dll_ctrl at tt). The benches drive
       ``refin`` at exactly 50 % duty from a clock source with 12 ps edges
       behind 100 Ohm
   * - Supply
     - 0.70 V ±5 % (0.665 to 0.735 V)
   * - Temperature
     - -40 to 125 °C
   * - Devices
     - ASAP7 predictive models, nmos_lvt and pmos_lvt. Resistors and
       capacitors are ideal with ±15 % spread
   * - Corners
     - tt (0.70 V, 27 °C), ss (0.665 V, 125 °C, passives +15 %) and ff
       (0.735 V, -40 °C, passives -15 %)
   * - Wire load
     - 0.15 fF on every net, and 0.30 fF in the doubled-wire run
   * - Phase load
     - One lane sampler clock input on every phase (the clocked tail of a
       StrongARM sampler, 4 fins, and its two 2-fin precharge devices) and
       the wire of that net
   * - Mismatch
     - 15 mV sigma of threshold on every transistor, with no trim

Results
-------

Each row below is a row of the specification or of the project's own
configuration, with its limit, its figure at each corner and the run that
made it. A schematic figure comes from ngspice on the leaf cells and hand
blocks at 0.15 fF of wire, a model figure from the Python loop model on
tables that its bench measures at the corner. An empty cell is a corner at
which the row is not judged, and "not run" is a figure that no run behind
this page has made yet. Every run is noiseless, so a ripple is that of the
loop's own steps and never a jitter. The status column copies the run's own
table. The ngspice decks and logs of every run stay in the run's
folder under ``build/signoff``.

.. include:: datasheet/results.rst

Margins under doubled wire load
-------------------------------

No block of Damtap is drawn, so the doubled-wire run repeats every row with
0.30 fF on every net in place of an extraction. The margin of a figure is its distance
inside the limit in the row's unit (limit minus figure for an upper limit,
figure minus limit for a lower one, the nearer side for a two-sided row),
and it is negative outside the limit. The move is the margin at 0.30 fF less
the margin at 0.15 fF, so a negative move means the doubled wire eats into
the margin.

.. include:: datasheet/margins.rst

Both wire loads come from revision bd45efa: the 0.15 fF figures from its CI
run and the 0.30 fF figures from ``make doubled-wire`` on the same
revision. "no figure" marks a bench that
ran and stopped before it printed the row's figure. The causes of the
misses at 0.30 fF are in the design note on the doubled wire load.

Tuning curves
-------------

The line bench runs the transistor line with both buffer paths in every
band and steps vtune through five points from 0.1 to 0.9 of vdd. The curves
give the reference at which each band locks, 1/(2 d16) with d16 the delay
from ref at the line input to p16, and the black dashed lines mark the 1.8
and 2.1 GHz ends of the reference range. Where the doubled-wire run has its
own line bench at a corner, its curves are drawn dashed in the band's
colour. Almost all of the tuning happens below 0.7 of vdd, where the
varactors still reach inversion (the delay line document). The centre
window of dll_ctrl holds the lock point at 0.25 to 0.35 of vdd, low on the
curves, to leave the line room to get faster as it heats. The table gives
each band's reference range between the ends of the vtune window.

.. include:: datasheet/tuning.rst

Lock transient
--------------

The loop starts in a preset band with a phase error, slews in fast mode,
freezes the reservoirs (``frz``) and sets ``lock`` when the detector's
decision changes sign. The plot is drawn from the settling run,
where refbuf, bbpd, pulse_gen, pump and monitor are transistors around
stand-ins of the line and dividers fitted at the corner, and dll_ctrl is
co-simulated with its shortest windows.

.. include:: datasheet/lock_transient.rst

Making the tables
-----------------

The tables, the tuning plots and the lock transient above are written by
``damtap.datasheet`` from the outputs of finished runs and are never edited
by hand. After ``signoff run signoff/damtap.toml`` of a revision, and the
doubled-wire run (``make doubled-wire``) of the same revision, run::

   make datasheet RUN=build/signoff/damtap REVISION=<revision> \
       DOUBLED=<folder of the doubled-wire run> DOUBLED_REVISION=<revision>

Each run folder must hold ``spec/values.csv`` and ``spec/table.md``, which
signoff leaves there, and the line bench's ``line_tuning.csv`` under
``spec/line/<corner>``. The lock transient is taken from the settling run
at tt in the same folder. A missing or garbled file, a row that a bench ran
and did not print, or a figure given by two runs stops the generator. A run
that is not given, and a bench that is not built yet, print "not run".
``RUN`` and ``DOUBLED`` may each name several folders of ``signoff sim`` runs,
one bench and corner each, as this first version does for the line bench.
