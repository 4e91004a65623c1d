Logic cells, detector, divider, deserializer and monitor
========================================================

The clocked parts of Damtap around the line are built from a handful of own
leaf cells: six static gates and two flip-flops. The detector (bbpd), the
divide-by-4 (div4), the deserializers (deser4) and the loss-of-lock monitor
are hand SPICE blocks that only instantiate these cells, the kit-free ``inv``
and a few sized inverters. Every net inside a cell or block carries one
``{wire_cap}``.

Gates
-----

Every gate input is one 2-fin NMOS and one 2-fin PMOS gate, the same load as an
``inv`` input, so a tap or control buffer sees the same load whatever it
drives. The single-stage gates therefore have their drive fixed by the input
rule. The AND and OR gates add a 4-fin output inverter, which drives 2 to 4
standard gate loads.

========  ======================  ==========================================
Cell      Ports                   Structure
========  ======================  ==========================================
nand2     a b y vdd vss           2-fin series NMOS, 2-fin parallel PMOS
nor2      a b y vdd vss           2-fin series PMOS, 2-fin parallel NMOS
nand3     a b c y vdd vss         three 2-fin NMOS in series
and2      a b y vdd vss           nand2 and a 4-fin inverter
or2       a b y vdd vss           nor2 and a 4-fin inverter
and3      a b c y vdd vss         nand3 and a 4-fin inverter
========  ======================  ==========================================

In each stack, input ``a`` sits next to the output.

Flip-flops
----------

``dff d clk q qb vdd vss`` is a rising-edge master-slave flip-flop with
transmission gates and no reset. d and clk each drive one 2-fin inverter. The
keepers are 1-fin clocked inverters, and q and qb come from their own 3-fin
inverters, so the output load never reaches the latch nodes. With a
flip-flop and a word register as its load, its clock-to-output delay is
27 ps at tt (digital bench, deser4_shift_delay of the stand-in fit).

``dff_pd d clk q qb vdd vss`` is the detector flip-flop. A phase detector
parks the loop where its flip-flop flips, so the setup offset of this cell is
a static phase error, and it must stay near zero at every corner and whatever
the previous decision was. Data and clock each pass three inverters before
the master pass gate:

===========================  =======================  =================================
Stage                        Data path                Clock path
===========================  =======================  =================================
input (one standard load)    2 fins                   2 fins
second                       2 fins                   1 fin, plus a 1-fin trim gate
third                        3 fins, drives the gate  4 fins, drives cn
===========================  =======================  =================================

The 1-fin clock stage holds the clock back by about the time the data needs
to write the master, and a 5-fin cp inverter on cn finishes the trim. The
master keeper is an always-driven 1-fin inverter with a 1-fin pass gate, and
the slave is fed through its own 1-fin inverter, so no node that remembers
the last decision touches the master while it resolves. The design notes
"Detector flip-point hysteresis" and "Detector aperture across corners" give
the history of both choices.

Detector
--------

``bbpd ref_ra refx_rb n16 p16 early_a early_b vdd vss`` holds two dff_pd.
early_a is n16 sampled at the rising ref_ra and early_b is p16 sampled at the
rising refx_rb, and a 1 means the line is fast. Each of the four inputs is one
dff_pd pin, that is one standard gate.

Divider
-------

``div4 clk clk_logic slot vdd vss`` is a twisted ring of two dff, so the state
q1 q2 steps through 00, 10, 11, 01 and every start state is on the cycle.
clk_logic is q1 through a 6-fin inverter from q1's complement, and slot is q1
and not q2, high for the one reference period that starts with each rising
clk_logic. Only one flip-flop changes on each edge, so slot cannot glitch.
Clocked by the buffered refx in the IP, both outputs move in the middle of
the reference period.

Deserializer
------------

``deser4 early clk clk_logic word0 word1 word2 word3 vdd vss`` shifts early
into a 4-bit register on the rising clk and loads the register into a 4-bit
word on the falling clk_logic, so the logic finds the word stable at its next
rising clk_logic edge. word0 is the oldest bit.

The deserializer for early_a shifts on refx, the clock of div4, so clk_logic
falls only about 22 ps after the shift it must capture. The load clock
therefore passes five inverters (about 20 ps at tt) before it reaches the
word register, and the shifted bits settle 17 ps ahead of it at tt, 22.5 ps at
ss and 13.5 ps at ff (digital bench, deser4_load_margin_ps). A skew between the
clocks of div4 and that deserializer in the IP comes straight off this
margin.

Monitor
-------

``monitor ref_re ref_rl refx_rs n15 d17n clk_logic lol_hit vdd vss`` samples
n15 with a dff_pd on the rising ref_re and d17n with another on the rising
ref_rl. n15 must read 1 and d17n must read 0. A miss is kept in a sticky
flip-flop with next state (miss or sticky) and not clear. At each rising
clk_logic a collector flip-flop takes miss or sticky into lol_hit, which then
holds for one logic cycle. clear is clk_logic and not (clk_logic at the last
ref edge), so the sticky bit empties at the first ref edge after each
collection, and each decision is counted in exactly one logic cycle. This
relies on clk_logic rising near the middle of the reference period, which
div4 on refx gives.

The monitor's clocks
~~~~~~~~~~~~~~~~~~~~

The window has to be centred on the detector's sampling instant, so each
window flip-flop is clocked exactly as the detector's xa is: a tap buffer of
its own on refbuf's ref output that drives its clock pin and nothing else.

=========  ===================================  ======================================
Net        Source                               Load
=========  ===================================  ======================================
ref_ra     tap buffer on ref                    bbpd xa clock (1 gate)
ref_re     tap buffer on ref                    monitor xearly clock (1 gate)
ref_rl     tap buffer on ref                    monitor xlate clock (1 gate)
refx_rs    tap buffer on refx                   monitor local inverter (1 gate)
local      inverter on refx_rs                  sticky and seen clocks
=========  ===================================  ======================================

refx_rs falls as ref rises, so one inverter gives the sticky logic a clock
in ref's sense, about one inverter delay after the window clocks. That order
gives the sticky flip-flop a hold margin of a clock-to-output delay, an or2
and a nor2 against a new miss. The skew bench (``benches/skew.py``)
bisects the data-pin time at which each of the three flip-flops flips and
prints the window flip-flops' instants less the detector's. With one shared
buffer for both window flip-flops and the local inverter they sampled 2.9,
3.9 and 2.3 ps after the detector at tt, ss and ff, which moved the trips
toward the 22 ps ceiling (design note on the monitor's clock skew).

Pin loads
---------

The loads below were measured on the digital bench from the charge drawn
through each pin over one rising edge (tt, ss, ff).

==================  ====================  ======  ======  ======
Block pin           Gates                 tt fF   ss fF   ff fF
==================  ====================  ======  ======  ======
div4 clk            2 dff clock inputs    0.465   0.415   0.545
deser4 clk          4 dff clock inputs    0.930   0.829   1.090
deser4 early        1 dff data input      0.233   0.207   0.272
deser4 clk_logic    1 inverter            0.233   0.207   0.273
==================  ====================  ======  ======  ======

bbpd and monitor inputs are single standard gates, the clocks included, and
the monitor's clk_logic carries three (a dff data input, an and2 input and a
dff clock input).

Stand-ins
---------

The settling run replaces div4 and deser4 by ``div4_standin`` and
``deser4_standin``, with the same ports, built from XSPICE flip-flops and
gates between an adc_bridge at vdd/2 and dac_bridge outputs with linear
ramps. Each input carries a capacitor equal to the measured pin load.
``damtap.digital.fit_standins`` runs the transistor benches at the corner,
turns the measured delays and 20 to 80 % edge times into parameters, runs
each stand-in on the same stimulus, corrects its delays once by the residual
and reports the worst edge error. ``standin_params_spice`` writes the values
as ``.param`` lines. The defaults in the stand-in files are the tt fit.

=====================================  ===============================================
Parameter                              Meaning
=====================================  ===============================================
div4_cin                               clk pin load
div4_flop_delay                        clock to state of the ring
div4_logic_rise_delay, _fall_delay     state to clk_logic, before the ramp
div4_slot_rise_delay, _fall_delay      state to slot, before the ramp
div4_logic_rise, _fall                 full clk_logic ramp (20 to 80 % over 0.6)
div4_slot_rise, _fall                  full slot ramp
div4_bridge_delay                      input bridge and flip-flop output delay
deser4_cin_early, _clk, _logic         pin loads
deser4_shift_delay                     clk to the shift register
deser4_load_delay                      falling clk_logic to the load clock
deser4_word_delay                      load clock to the word register
deser4_word_rise_delay, _fall_delay    extra delay of rising and falling word bits
deser4_word_rise, _fall                full word ramps
deser4_bridge_delay                    input bridge and shift output delay
=====================================  ===============================================

Bench results
-------------

The digital bench drives every clock and data pin from a PWL source through
1 kOhm and an ``inv``, with 15 ps source edges, and loads every output with
one ``inv``. It ramps the supply and starts from zero (see "Divider operating
point at ff"). The detector offset is the rising-data-minus-clock time at the
pins where early_a flips, bisected to 0.05 ps after a 0 and after a 1, and the
worse of the two is reported.

=================================  ========  ========  ========
Figure (digital bench)             tt        ss        ff
=================================  ========  ========  ========
div4_ok                            1         1         1
div4_slot_error_periods            -0.013    -0.017    -0.011
div4_logic_delay_ps                22.4      29.6      17.6
div4_slot_delay_ps                 31.7      42.2      24.7
deser4_ok                          1         1         1
deser4_word_delay_ps               43.8      58.2      34.1
deser4_load_margin_ps              17.2      22.5      13.5
bbpd_sign_ok                       1         1         1
bbpd_offset_after_0_ps             -0.10     0.21      -0.14
bbpd_offset_after_1_ps             -0.27     -0.02     -0.29
bbpd_offset_ps                     -0.27     0.21      -0.29
monitor_ok                         1         1         1
div4_standin_error_ps              < 0.001   < 0.001   < 0.001
deser4_standin_error_ps            -0.14     -0.41     0.05
digital_seconds                    452       440       414
=================================  ========  ========  ========

The divider's delays are from the rising clk pin to the output crossings at
vdd/2, the word delay from the falling clk_logic. The monitor case has misses
at +25 ps and -25 ps of line error and none at +5 ps and -5 ps, one in each
logic cycle, and lol_hit must read 0, 1, 0, 1.
