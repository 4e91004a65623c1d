dll_ctrl
========

``dll_ctrl`` (``rtl/dll_ctrl.sv``) runs the lock sequence of the loop on
``clk_logic`` at 500 MHz, a quarter of the reference. Each logic cycle it gets
the last four decisions of each detector from the two deserialisers, eight
decisions in all, where a 1 means the line is fast and asks for a down event
(vtune lower, more delay). It holds vtune at the preset level (0.30 of vdd),
walks the band to the one nearest the lock point, runs the pump in fast mode until the decisions
dither, moves the band once more if vtune sits too close to a rail, freezes
the reservoirs (``frz``), sets ``lock`` and from then on tracks drift with
single refresh steps. If fast mode pins vtune at a rail instead, the band
steps toward the lock point and fast mode goes on. A host reads and writes its
settings over a small synchronous bus.

Band 0 is the fastest band. Raising the band code adds switched load, so
more delay.

Sequence
--------

``rst_n`` resets every flop at once and is released through a two-flop
synchronizer, so the first active edge is the third rising edge after the
release. The registers take their reset values from module parameters, so a
wrapper can start with other settings.

.. list-table::
   :header-rows: 1
   :widths: 10 6 60

   * - State
     - Code
     - Outputs and exit
   * - PRESET
     - 0
     - ``preset`` is asserted for exactly PRESET_CYCLES cycles (none when it
       is 0) with the pump off, and the band is loaded from BAND. PRESET
       lasts one cycle more than the preset pulse. It goes on to WALK, or to
       FAST when the walk is off.
   * - WALK
     - 4
     - ``preset`` stays on, so every band is judged with vtune at the
       preset level, 0.30 of vdd. Each vote adds the fast decisions and subtracts the up
       decisions of VOTE cycles. A fast majority moves the band up one step,
       a slow one down, and SETTLE cycles pass before the next vote. The walk
       ends in the band where the majority flips or ties, and also where the
       next step would pass band 0 or 7.
   * - FAST
     - 1
     - ``pump_en`` high, the tracker runs. Left at the end of a window that
       completes K windows in a row holding both decision values with y
       inside DCTH ± DELTA (bounds included). If y is then above the centre
       window the band moves one step down, if below it one step up, and fast
       mode runs again (re-centring). Otherwise FINE follows. A rail (see
       Rail detection) moves the band one step and fast mode goes on, or
       ends in ERROR.
   * - FINE
     - 2
     - ``frz`` high. Left at the end of the first window that holds both
       values.
   * - LOCK
     - 3
     - ``lock`` and ``frz`` high. Held until a loss of lock, a restart or
       reset.
   * - ERROR
     - 5
     - ``error`` high, pump off, ``lock`` never set. Entered from FAST on a
       rail that no band step can answer. Left only by a restart, a disable
       or reset.
   * - IDLE
     - 6
     - CTRL.enable is 0. Every output is low and vtune is left where it is.
       Setting enable starts the sequence at PRESET.

"Both values" is judged over all eight decisions of every cycle in the
window, ``early_a`` and ``early_b`` together. So lock is seen when ``early_a``
changes sign, and also when the loop parks at ``early_b``'s edge of the
detector's dead zone, where ``early_a`` never changes and only ``early_b``
toggles.

For example, with a line whose delay at the preset level is short up to band 3 and
long from band 4 on, a walk from band 0 votes fast four times and steps to 1,
2, 3 and 4. The vote in band 4 is slow, the majority has flipped and fast
mode starts in band 4. From band 7 the same line votes slow in 7, 6, 5 and 4
and fast in 3, so that walk ends in band 3. Either band can reach the lock
point, and re-centring picks the better one.

Rail detection
--------------

In fast mode the pump drives vtune toward the lock point. If the lock point
lies beyond a rail of the band in use, vtune runs into that rail and stays
there, and fast mode can never end. This happens when the walk ends in a
band whose tuning curve is flat at the top, since the walk judges every band
at the preset level only. The rail detector finds this case in every band and moves
the band one step toward the lock point.

Every fast-mode cycle is judged on two signs of a rail. A cycle asks up when
its eight decisions are all 0 or when y lies above the duty window
(DCTH + DELTA), and asks down when the decisions are all 1 or y lies below
DCTH - DELTA. One counter holds the run of cycles that ask the same way. A
cycle that asks neither way clears it, one that asks only the other way
restarts it at 1, and one that asks both ways (an all-0 word while y is low)
keeps it going on its own side. A rail is a run of RAIL x 32 cycles. The
y test matters for a lock point just inside a rail: there a mixed word comes
now and then and breaks every run of one-sided words, but y settles beyond the duty
window, so the end of fast mode, which needs y
inside it, never comes.

A rail asking up means vtune is at the top and the line is still slow, so
the band steps one code lighter (band - 1). A rail asking down steps it one
code heavier (band + 1). At the step the run and the streak of mixed windows
clear, a fresh window starts, y is loaded with DCTH and vtune stays where it
is, so the loop slews from the rail toward the lock point in the new band.
The controller remembers the direction of each rail step apart from the
re-centring steps. The first row of the table below that applies to a rail
is taken.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Rail
     - Action
   * - Walk off, or fast mode held (CTRL.hold = FAST)
     - ERROR in any band, pump off
   * - In the fast-mode rerun after a loss of lock
     - PRESET and the walk start again from BAND, with every step
       remembered so far forgotten
   * - Reverses the last re-centring step
     - The band returns to where it was before that step, re-centring is
       off for the rest of the acquisition, fast mode goes on
   * - Would pass band 0 or 7, or reverses an earlier rail step
     - ERROR, pump off
   * - Any other
     - One band step, fast mode goes on

A rail that reverses a rail step has found a gap between two bands: the
heavier one cannot tune fast enough and the lighter one cannot tune slow
enough. A rail that reverses a re-centring step shows that the band left by
re-centring could reach the lock point after all, so the loop locks there,
off-centre. When a rail and the end of fast mode fall on the same cycle, the
rail is taken.

For example, take a walk that ends in band 6, where mid-vtune is slow and
the line can get only a little faster above it. Fast mode drives vtune to
the supply, the decisions stay all 0, and after 256 cycles the band steps to
5 with vtune at the supply. The line is now fast, the loop slews down to the
lock point of band 5 and fast mode ends there as usual.

The count must stay longer than any slew that ends in lock. A fast-mode
event moves vtune by a share of its distance to the rail it charges toward,
a_up for an up event and a_dn for a down event. The pump's 1.4 fF and 3.1 fF
reservoirs on 1.35 pF (the pump document, Charge step and vtune window) gave
a_up = 1.45e-3 and a_dn = 2.63e-3 in the step sweep of the second drift
attempt (tt, 0.105 to 0.315 V, schematic). One time constant of a slew is
then 690 up events or 380 down events, 86 or 48 logic cycles at eight events
a cycle. The default count of 256 cycles is 2048 events. With r = a_dn/a_up =
1.82 the duty window (y from 1/8 to 7/8) spans vtune from 0.073 to 0.79 of
vdd. The longest one-sided slew that can still end in lock starts at a rail
after a rail step and ends at the far side of the duty window, up from 0 to
0.79 of vdd (ln 4.9 = 1.58 up time constants, 136 cycles) or down from vdd
to 0.073 of vdd (ln 13.7 = 2.62 down time constants, 125 cycles). The first
slew after the walk starts at the preset level of 0.30 of vdd and needs at
most 105 cycles (up to 0.79 of vdd). So the default count is 1.88 times the
longest slew that can end in lock. The passive spread scales the reservoirs
and cint together, so the shares are the same at ss and ff. A shorter count
would cut off the slew that follows a rail step and send the loop on to a
gap. RAIL = 15 (480 cycles) fits the 9-bit counter, which saturates at 511.

Re-centring
-----------

In fast mode the up and down events balance, so y settles where
y (vdd - v) a_up = (1 - y) v a_dn, with a_up and a_dn the shares of the gap
to the rail that one up or down event moves vtune by. With s = v/vdd and
r = a_dn/a_up this gives

.. math::

   y = \frac{r s}{(1 - s) + r s}

so y rises with vtune, and a high y means vtune sits high in its band and
the lighter band below would let it sit lower. The pump's 1.4 fF and 3.1 fF
reservoirs give r = 1.82 (step sweep of the second drift attempt, tt, 0.105
to 0.315 V, schematic), so the centre window of 99 to 129 (y from 0.39 to
0.50) holds vtune at 0.25 to 0.35 of vdd. The preset level of 0.30 of vdd
lies in the middle of it, so the walk usually ends in the band that locks
there. The benches convert the window to vtune with
``damtap.top.centre_window``, which takes r from the reservoir values plus
0.5 fF of switch and wire load on each (1.89).

Re-centring moves at most one step a fast-mode run and never past band 0 or
7. Once it has moved the band one way it does not move it back in
the same acquisition, because a band step wider than the centre window would
otherwise swing the loop between two bands for ever. For the same reason it
never moves the band back across a rail step, and it stops after a rail has
reversed it. The walk bit of CTRL turns the walk, re-centring and rail steps
on and off together.

Loss of lock
------------

Every logic cycle with ``lol_hit`` in LOCK adds one to LOL_COUNT, which
saturates at 65535. Two such cycles in a row are a loss of lock: ``lock`` and
``frz`` fall, the sticky flag in STATUS is set and fast mode runs again in
the same band, with the tracker starting from its held y. Frz and lock then
follow as in the first acquisition, and re-centring may move the band again.
A single trip only counts.

A rail in that rerun does not step the band. The drift that lost lock may
have moved the lock point by more than one band, so the sequence goes back
to PRESET and walks again from BAND, with the re-centring and rail steps of
the earlier acquisition forgotten. This is a band change like any other:
the drift rows of the model bench count it in ``drift_band_changes``, and
the loss of lock before it in ``drift_lock_losses``. With the walk off or
fast mode held, a rail in the rerun raises the error bit instead.

Drift tracking
--------------

Drift tracking runs in FINE and LOCK and counts words, not windows, so its
rate does not depend on the window length. The eight decisions of a cycle
form a word pair, one-sided up when all eight are 0 and one-sided down when
all are 1. A counter keeps the number of one-sided pairs of the same sign in
a row. A mixed pair clears it and a pair of the other sign restarts it at 1.
When it reaches REFRESH_WORDS, ``refresh_up`` (all 0) or ``refresh_dn`` (all
1) is asserted for exactly one logic cycle and the count clears. For the next
REFRESH_HOLD cycles no pair is counted, because those words were decided
before the refresh step reached the line. The count and the hold clear
whenever ``frz`` changes.

With the defaults (one word, hold 2) a run of one-sided words gives one
refresh every three logic cycles, 6 ns. REFRESH_WORDS is 3 at most, so a
grant comes at least every five logic cycles (10 ns) at the default hold.

From ``frz`` on, the walk, re-centring and rail detection are off and y is
held, until a loss of lock.

Every output comes straight from a flop. ``pd_a`` and ``pd_b`` are sampled on
the rising edge of ``clk_logic``. Note that ``refresh_up`` and ``refresh_dn``
must reach pulse_gen well inside the logic cycle: their delay from the rising
``clk_logic`` must stay below 250 ps at ss in the mapped netlist. Each request
is high for one logic cycle and the slot that admits its precharge opens with
each rising ``clk_logic``, so a later request would still be high when the
next slot's precharge window opens and would give two precharges.

Mode holds
----------

CTRL.hold stops the sequence when it reaches the held mode: PRESET keeps
``preset`` on beyond its count, FAST keeps fast mode with the tracker running
(the 10 ps step run needs this), and FINE keeps ``frz`` without setting lock
while drift tracking runs. A hold never moves the sequence backward, and
clearing it lets the sequence go on. Rail detection still acts in a held
fast mode, where a rail raises the error bit in any band.

Duty tracker
------------

Each window of W logic cycles counts the up decisions (the zeros) among its
8W decisions, and the tracker filters their share x with
y += (x - y) >> λ. To avoid a divider, we keep y in decisions per window
rather than as a share: the DUTY register holds y x 8W with 8 fractional
bits, so the share is DUTY / (2048 W). DCTH, DELTA and the centre window are
shares in units of 1/256 and are scaled by 8W for the comparison. The shift
truncates toward minus infinity, so y can settle up to 2^λ - 1 units of
1/(2048W) short of a rising x. y is loaded with DCTH in PRESET and WALK, where
vtune sits at the preset level.

For example, with W = 4 and DCTH = 128 the tracker starts at y = 1/2
(DUTY = 4096). A window of all zeros (x = 1) with λ = 2 moves it to 5/8
(5120), and a window of all ones then moves it to 15/32 (3840).

Because the scale of y follows W, WINDOWS should be written while the
controller is idle, or followed by a start.

Registers
---------

The bus is synchronous to ``clk_logic``. A write takes ``bus_address``,
``bus_write_data`` and ``bus_write`` at a rising edge. ``bus_read_data`` shows,
after each rising edge, the register addressed at that edge. Data are 32 bits
wide, unused bits read 0, and writes to read-only fields are ignored.

.. list-table::
   :header-rows: 1
   :widths: 14 10 20 10 46

   * - Register
     - Bits
     - Field
     - Reset
     - Function
   * - 0 CTRL
     - 0
     - enable
     - 1
     - 0 puts the controller in IDLE, 1 runs the sequence
   * -
     - 1
     - start
     - 0
     - Writing 1 restarts the sequence at PRESET and clears error, lock and
       frz. Reads 0
   * -
     - 2
     - walk
     - 1
     - Band walk, re-centring and rail steps on
   * -
     - 5:4
     - hold
     - 0
     - Mode hold: 0 none, 1 PRESET, 2 FAST, 3 FINE
   * -
     - 9:8
     - λ
     - 2
     - Tracker shift, 1 to 3, 0 acts as 1
   * -
     - 23:16
     - PRESET_CYCLES
     - 32
     - Length of the preset pulse in logic cycles
   * - 1 STATUS
     - 2:0
     - state
     - 0
     - State code, read-only
   * -
     - 3
     - frz
     - 0
     - Read-only
   * -
     - 4
     - lock
     - 0
     - Read-only
   * -
     - 5
     - error
     - 0
     - Rail error, read-only
   * -
     - 6
     - lost
     - 0
     - Sticky loss of lock, cleared by writing 1. A loss in the same cycle
       as the write keeps it set
   * -
     - 10:8
     - band
     - 3
     - Band in use, read-only
   * - 2 BAND
     - 2:0
     - preset band
     - 3
     - Band loaded in PRESET, where the walk starts
   * -
     - 10:8
     - band
     - 3
     - Band in use, read-only
   * - 3 DUTY_WINDOW
     - 7:0
     - DCTH
     - 128
     - Centre of the tracker window, 1/256 units (1/2)
   * -
     - 15:8
     - DELTA
     - 96
     - Half width of the tracker window (3/8)
   * -
     - 23:16
     - centre low
     - 99
     - Re-centring below this share (0.39, vtune 0.25 of vdd)
   * -
     - 31:24
     - centre high
     - 129
     - Re-centring above this share (0.50, vtune 0.35 of vdd)
   * - 4 WINDOWS
     - 7:0
     - W
     - 48
     - Window length in logic cycles, 0 acts as 1
   * -
     - 11:8
     - K
     - 4
     - Windows in a row with both values that end fast mode, 0 acts as 1
   * -
     - 17:12
     - SETTLE
     - 16
     - Cycles after a walk step before the next vote, 0 for none
   * -
     - 23:18
     - VOTE
     - 32
     - Vote window of the walk in cycles, 0 acts as 1
   * -
     - 25:24
     - REFRESH_WORDS
     - 1
     - One-sided pairs a refresh, 1 to 3, 0 acts as 1
   * -
     - 27:26
     - REFRESH_HOLD
     - 2
     - Cycles not counted after a grant, 1 to 3, 0 acts as 1
   * -
     - 31:28
     - RAIL
     - 8
     - Rail count in units of 32 cycles, 0 acts as 1
   * - 5 LOL_COUNT
     - 15:0
     - count
     - 0
     - Cycles with ``lol_hit`` in LOCK, saturating. Any write clears it
   * - 6 DUTY
     - 18:0
     - y
     - 0
     - Tracker output in the unit above, read-only
   * - 7 ID
     - 31:0
     - identifier
     - 444D0002
     - Read-only

On a clean dither the default set needs 33 cycles of PRESET, one vote of 32
cycles (a tie ends the walk), 192 cycles of fast mode and 48 more to lock,
610 ns in all. Each walk step adds 48 cycles (96 ns). With the walk off, the
shortest set below needs one cycle of PRESET and 6 cycles from FAST entry to
lock, 14 ns. A rail step adds the rail count (256 cycles, 512 ns), the
slew in the new band and the K windows that end fast mode there.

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
     - Monitor trip of the last logic cycle
   * - ``bus_address``
     - 3
     - Register address
   * - ``bus_write_data``
     - 32
     - Write data
   * - ``bus_write``
     - 1
     - Write enable
   * - ``bus_read_data``
     - 32
     - Read data, registered
   * - ``band``
     - 3
     - Band code
   * - ``preset``
     - 1
     - Holds vtune at the preset level, 0.30 of vdd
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
     - Rail error, the loop is stopped
   * - ``state``
     - 3
     - State code, for benches

The parameters ENABLE, WALK, HOLD, LAMBDA, PRESET_CYCLES, BAND_PRESET,
DUTY_THRESHOLD, DUTY_DELTA, CENTRE_LOW, CENTRE_HIGH, WINDOW_LENGTH,
FAST_WINDOWS, SETTLE_CYCLES, VOTE_CYCLES, REFRESH_WORDS, REFRESH_HOLD and
RAIL_COUNT give the reset values of the fields above. The package
``dll_ctrl_settings`` at the top of ``rtl/dll_ctrl.sv`` holds the defaults,
the shortest set, the addresses and the state and hold codes.

Co-simulation in ngspice
------------------------

``rtl/dll_ctrl_cosim.sv`` wraps ``dll_ctrl`` for transistor runs and packs
its pins into one input vector (``hold_fast``, ``band_preset[2:0]``,
``clk_logic``, ``rst_n``, ``pd_a[3:0]``, ``pd_b[3:0]``, ``lol_hit``) and one
output vector (``band[2:0]``, ``preset``, ``pump_en``, ``frz``,
``refresh_up``, ``refresh_dn``, ``lock``, ``error``, ``state[2:0]``), because
the Icarus shim maps ports by position and the first node of a d_cosim vector
is the most significant bit.

The wrapper differs from the product in these reset values:

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 45

   * - Setting
     - Product
     - Wrapper
     - Why
   * - W, K, λ
     - 48, 4, 2
     - 2, 2, 1
     - Shortest windows for transistor runs
   * - PRESET_CYCLES
     - 32
     - 0
     - The benches start vtune from an initial condition
   * - VOTE, SETTLE
     - 32, 16
     - 1, 1
     - Shortest windows
   * - walk
     - 1
     - 0
     - The line stand-in of the settling run follows one band only
   * - enable
     - 1
     - 0
     - The wrapper loads BAND before the first preset

REFRESH_WORDS, REFRESH_HOLD and RAIL keep their product values, so the
loop bench's ripple run measures ripple with the product's own refresh
rule, and the rail count still stands for a real slew. Because the walk is
off, a rail in any band raises the error bit and stops the pump. After reset the wrapper writes
the ``band_preset`` pins into BAND, then writes CTRL every cycle with enable
set and the hold field at FAST while ``hold_fast`` is high. The controller
leaves IDLE two cycles after the BAND write, so ``pump_en`` rises on the
fourth active edge, 8 ns after the synchronizer releases.

With this wrapper the settling run at tt (``signoff sim signoff/damtap.toml
loop --corner tt``, schematic blocks around the fitted stand-ins, band 4 from
the pins, 21.9 ps of start error) set ``frz`` 31.9 ns and ``lock`` 35.9 ns
after the reset release, settled within 1 ps in 24.1 ns and held lock with
0.030 ps of ripple and a mean error of 0.128 ps. That is 6 ns later than the
previous wrapper, which started fast mode on the first active edge, and the
same ripple.

``make rtl`` compiles the wrapper into ``build/rtl/dll_ctrl_cosim.vvp``.
ngspice lowercases the file name that d_cosim hands to vvp, so the model
opens ``dll_ctrl_cosim.vvp`` by name from the run folder, and the bench
runner links the compiled file into every run folder. A run by hand needs
the same link. ``spice/dll_ctrl_cosim.sp`` holds the subcircuit::

   .subckt dll_ctrl_cosim clk_logic rst_n pd_a0 pd_a1 pd_a2 pd_a3 pd_b0 pd_b1 pd_b2 pd_b3 lol_hit
   + band_preset0 band_preset1 band_preset2 hold_fast band0 band1 band2 preset pump_en frz
   + refresh_up refresh_dn lock error vdd vss

Inputs are sliced at the middle of ``vdd`` and ``vss`` with 1 ps of delay.
Outputs swing from ``vss`` to ``vdd`` with 10 ps edges and cross mid-swing
about 30 ps after the clock does (24 ps of d_cosim delay and half the ramp),
which stands for the output flops and their drivers. The state code can be
probed at ``state2``, ``state1`` and ``state0`` inside the instance. The
bridges and output sources are ideal, so the subcircuit adds no wire load of
its own.

A bench needs ``make rtl`` to have run and one line::

   .include "<project root>/spice/dll_ctrl_cosim.sp"

Two things to watch: words on ``pd_a`` and ``pd_b`` must change a few
picoseconds or more after the rising edge of ``clk_logic``, as a deserialiser
flop's would, and a top-level net named ``error`` makes ``damtap.spice.run``
report a failure, because the initial solution it logs prints node names at
the start of a line. Our decks name that net ``ctrl_error``.

Verification
------------

.. list-table::
   :header-rows: 1
   :widths: 25 65

   * - Check
     - What it covers
   * - ``tb/dll_ctrl_tb.sv`` in Icarus (``make -f rtl/rtl.mk rtl-bench``,
       ``tests/test_rtl.py``)
     - 154 checks. Reset values of outputs and registers, preset length, the
       default walk from band 3 to 7 and its rail error, tracker values at
       λ = 1, 2 and 3, the end of fast mode, the walk from bands 0 and 7
       stopping at the flip, rail errors past bands 0 and 7 with their cycle
       counts and the count restarts, rail steps in band 3 both ways with
       what they clear and keep, near-rail steps on y with mixed words both
       ways (none with a wider duty window), no re-centring back across a
       rail step, the error on a rail that reverses a rail step, the return
       on a rail that reverses re-centring, rail errors with the walk off and
       with fast mode held, a rail winning over the end of fast mode, the
       widest rail count, a rail in the rerun after a loss of lock starting
       over from BAND, re-centring
       both ways and at both end bands with no swing back, the word-counted
       refresh with its hold at 1 and 3 words, lock cases, y held and no rail
       error after frz, the refresh count and hold cleared by a loss of
       lock, loss of lock and the re-run in the same band, LOL_COUNT and its
       saturation, the sticky flag, every mode hold, enable and start,
       write and read-back, asynchronous reset, and no unknown output at any
       falling edge
   * - ``tb/dll_ctrl_reset_tb.sv`` in Icarus (bench ``logic``)
     - Output bits of ``dll_ctrl`` at its defaults and of the wrapper that
       are X or Z at any of 45 samples: before the first clock edge in
       reset, at four clocks in reset and at 40 clocks after the release.
       Printed as ``reset_unknown_outputs``
   * - Yosys generic synthesis (``rtl-synth`` and ``tests/test_rtl.py``)
     - No latch cell, no warning on latches, drivers or logic loops, no
       undriven output bit, no combinational loop, and every flop with an
       asynchronous reset
   * - ``tb/dll_ctrl_cosim.cir`` in ngspice (``tests/test_rtl.py``)
     - The subcircuit with an ideal 500 MHz clock and scripted words: IDLE,
       FAST, FINE and LOCK with their state codes, band code 5 from the
       pins, 30 ps output delay, exactly one refresh up and one refresh
       down, each one cycle wide at the expected edges, and with
       ``hold_fast`` high fast mode held to the end with no frz, lock or
       refresh

``make -f rtl/rtl.mk rtl-speed`` times 100000 logic cycles of
``dll_ctrl`` at its defaults on pseudo-random words
(``tb/dll_ctrl_speed_tb.sv``). On this machine, shared with other runs,
Icarus took 4.1 to 4.7 s and Verilator 0.06 to 0.11 s after a build of 18 to
22 s, both ending locked in band 0 with 25005 refreshes. A million logic
cycles is therefore about 45 s of Icarus alone, before cocotb adds its own
cost at every awaited clock.
