Pump, pulse generator and reference buffer
==========================================

The pump moves vtune by whole charge packets. In each half period the pulse
generator opens a precharge pulse and then a share pulse, both four element
delays (4 tau, 62.5 ps at 2 GHz) wide with one tau between them. For an up
event, ``up`` charges the reservoir cup to vdd and ``upx`` then shares it with
cint, so vtune rises by about (vdd - v)·cup/(cup + cint). For a down event,
``dnx`` empties cdn and ``dn`` shares it, so vtune falls by about
v·cdn/(cdn + cint). Raising vtune shortens the line, so a line that is fast
(decision 1) gets a down event.

Pump
----

cint is 1.2 pF and each reservoir 2 fF, all ideal and scaled by cap_scale.
cint is set by ``.param cint_value`` at the top of the pump netlist, so the
loop can resize it in one place. The share switches see vtune anywhere
between 0.1 and 0.6 V, so they are transmission gates.

Each precharge switch is two devices in series. While the switch is off, a
1-fin guard holds the node between them at the far rail (vss on the up
side, vdd on the down side), so the device at the reservoir has its gate
beyond its source by vdd - vtune (up) or vtune (down). Without this, a
reservoir left at vtune by a share is refilled through its precharge switch
in fine mode, and the next share hands that charge to vtune. The guard's
gate comes through an and2 (or2 on the down side) of the precharge signal
and a copy delayed by two inverters, so the guard turns off with the
opening edge of the precharge and on only when both series devices are
off. The notes on the precharge leakage and on the guard timing give the
runs behind this.

============== ==================== ==================================================
Switch         Device               Why this size
============== ==================== ==================================================
up             PMOS, 8 + 4 in       12 % more resistance than the single 3-fin device
               series               it replaces. The 4-fin device at cup alone leaks a
                                    refreshed cup away, so it is the smaller one
dnx            NMOS, 6 + 3 in       the resistance of the single 2-fin device it
               series               replaces, smaller at cdn for the same reason
guards         1 fin each           only hold the middle node against leakage
upx, dn        NMOS + PMOS, 6 + 6   share time constant at most 6.6 ps at ss, at least
                                    6.7 time constants while the gate is fully on
preset         NMOS + PMOS, 2 + 2   the 15 kOhm divider sets the speed, small for leakage
============== ==================== ==================================================

The preset divider is two 30 kOhm resistors (res_scale) between a 3-fin PMOS
header and a 2-fin NMOS footer, and it draws current only while preset is
asserted. With preset low the divider floats up to about 0.61 V (ff at
125 °C and 0.665 V), and the 2+2-fin switch leaks under 0.3 nA from it.

The measured step is above the ideal formula, because the reservoir node
also carries its wire, the junctions of its switches and the charge that the
gate edges couple in. The gate edges leave cup about 5 mV above vdd and cdn
20 to 35 mV below vss when the share opens. The loop uses the measured
steps, not the formula.

In fine mode (frz = 1) only the share switches move. A share leaves the
reservoir at vtune, so the next share of the same reservoir moves almost
nothing.

Charge step and vtune window
----------------------------

The step in line delay is the step in vtune times the line's gain, and the
gain falls steeply with vtune: about 0.3 ps/mV at 0.3 of vdd and under
0.02 ps/mV at 0.7 of vdd. An up step also shrinks as vtune rises, since it
is set by vdd - vtune, so the up step in ps falls by more than twentyfold
across 0.3 to 0.7 of vdd. Keeping every step within 0.08 to 0.35 ps allows a
ratio of 4.4, so no sizing meets it over that window. We take the centre
window as 0.3 to 0.55 of vdd. There every band still spans more than two band
steps of d16 at each corner, so the band re-centring can always bring the
lock point into it, and the step ratio is about 3.3, which leaves room on
both sides. cint was sized at 1.2 pF from the step table at ss and ff
(largest step at ss, smallest at ff) to put the two ends at about the same
margin from their limits. @@STEPTABLE@@

Leakage in fine mode
--------------------

The leakage sweep holds vtune and both reservoirs by sources with the pump
idle in fine mode, the preset switch off and the 17 delay elements of the
line on vtune, and reads the current into vtune and into each reservoir.
Whatever leaks into a reservoir after a share reaches vtune at its next
share, so it counts as leakage onto vtune. The drift is that current over
the vtune capacitance, which the same run takes from a 10 mV ramp (cint plus
about 60 to 110 fF of varactors). With the guarded precharge switches, the
remaining leakage is the varactors' gate tunnelling, which flows into vtune
at low vtune and out of it at high vtune.

The refresh capacity is the smallest step over the longest refresh interval
(8 ns with word-counted refresh). It must be at least three times the worst
drift that leakage puts on the line, taken here as the largest drift of the
sweep times the largest gain in the window. @@LEAKTABLE@@

A reservoir just refreshed waits for its share with the full supply across
one switch. The worst loss is that of cup at the top of the sweep at the
fast-hot crossing, @@CUPLOSS@@ of its deliverable charge in one reference
cycle, against 10 %.

Pulse generator
---------------

Each window is a 3-input NAND of two control taps and pump_en, so every tap
drives exactly one standard gate input. The decision, the mode bits and the
refresh requests gate the windows through NOR gates, and OR and NOR gates
merge the two halves into the switch drivers. The mode inputs each drive one
inverter.

======== ================ =============================================
Half     Window           Taps
======== ================ =============================================
p-half   precharge        cp5 and cn9 (5 to 9 tau after ref)
p-half   share            cp10 and cn14 (10 to 14 tau)
n-half   precharge        cn5 and cp9 (5 to 9 tau after refx)
n-half   share            cn10 and cp14 (10 to 14 tau)
======== ================ =============================================

=========== ==================================== ============================
Mode        Precharge                            Share
=========== ==================================== ============================
fast        up if the decision is 0, dnx if 1    upx if 0, dn if 1
fine        p-half only: up on refresh_up, dnx   upx if 0, dn if 1
            on refresh_dn, and only while slot
pump_en = 0 none                                 none
=========== ==================================== ============================

early_a decides the p-half and early_b the n-half. The gates delay every pulse
by 20 to 37 ps, and the n-half share still ends about 30 ps before the next
ref at ss. A decision that arrives late can start a precharge of the wrong
reservoir, which does no harm because only the share pulses move vtune and
they open 8 tau after the edge. The block has 146 transistors.

Reference buffer
----------------

refin drives a 3:2-fin inverter, and a second one makes the split node. The
ref chain starts from the first inverter and the refx chain from the second,
each three inverters tapered 3:2, 6:4 and 9:7 fins. Cross-coupled pairs tie
the chains at every stage and pull out the one-inverter lead of the ref chain.
The note on the reference splitter explains why the usual pass-gate splitter
was dropped.

Each output carries two tap_buffer inputs, as a line tap does: ref feeds the
replicas for bbpd (ref_ra) and the monitor (ref_rm), refx feeds the replica
for bbpd (refx_rb) and a dummy. Each replica input sits behind 8 kOhm, so its
edge is as slow as that of a varactor-loaded line tap, and the replica delay
matches a control tap buffer driven from a tap (see the note on the replica
edge rate). refl and refxl are ref and refx through a
2-fin and a 4-fin inverter for the logic clocks. The block has 52 transistors.

Ports
-----

============ =========================================================================
Block        Ports
============ =========================================================================
pump         up_b upx upx_b dnx dn dn_b preset vtune vdd vss
pulse_gen    cp5 cp9 cp10 cp14 cn5 cn9 cn10 cn14 early_a early_b frz pump_en refresh_up
             refresh_dn slot up_b upx upx_b dnx dn dn_b vdd vss
refbuf       refin ref refx ref_ra refx_rb ref_rm refl refxl vdd vss
============ =========================================================================

up_b, upx_b and dn_b are active low. vtune is the only analog port.

Results
-------

From the pump bench at each corner, run before the pulse windows moved from
3 to 7 tau to 5 to 9 tau and before the replica inputs got their 8 kOhm. The
hot column is ff at 125 °C and 0.665 V, the fast-hot crossing. The pump bench
was run again at tt after both changes: the steps and leakage did not move
(973 and 900 uV at 0.35 V), the pulses are 56.5 to 59.7 ps wide with a gap of
at least 17.0 ps, and the precharge now opens 103 ps after ref. The replica
row below predates the 8 kOhm and now reads about 3 ps more, by design. The
other corners have not been run again.

=================================== ======= ======= ======= =======
Figure                              tt      ss      ff      ff hot
=================================== ======= ======= ======= =======
up step at vtune 0.1 V (uV)         1646    1483    1830    1624
up step at 0.35 V (uV)              973     832     1136    924
up step at 0.6 V (uV)               286     178     397     208
down step at 0.1 V (uV)             232     236     228     238
down step at 0.35 V (uV)            900     886     916     932
down step at 0.6 V (uV)             1584    1537    1649    1639
step over ideal, least              1.03    1.05    1.01    1.06
step over ideal, most               1.27    1.21    1.33    1.42
least share time constants          13.1    7.3     22.0    15.9
fine mode, second over first step   -0.001  0.003   0.000   0.006
vtune drift at 0.1 V (uV/ns)        1.4     19.2    0.03    31.3
vtune drift at 0.6 V (uV/ns)        -0.25   0.89    -0.16   -6.6
cup loss a period at 0.6 V (%)      0.30    6.0     0.02    10.3
narrowest pulse (ps)                56.6    53.6    57.9    56.4
widest pulse (ps)                   60.0    60.5    60.2    60.1
ref/refx crossing skew (ps)         0.09    0.09    0.04    0.06
pair duty error delta (ps)          0.07    -0.10   0.16    -0.05
replica minus lone tap_buffer (ps)  0.20    0.29    0.15    0.19
preset level (mV from vdd/2)        1.3     -0.6    2.2     1.8
=================================== ======= ======= ======= =======

The cup loss is taken against the charge a share can deliver,
cup·(vdd - vtune), which is only 65 mV worth at vtune = 0.6 V and the low
supply. The share follows the precharge within 80 ps, so the charge actually
lost before a share is about a sixth of the figure. The vtune drift of 31 uV/ns
is about 0.01 ps/ns of line delay at a gain of 0.4 ps/mV, under the
0.02 ps/ns that the leakage budget allows.

Benches
-------

The ``pump`` bench drives pulse_gen from tap and mode waveforms through 1 kOhm
and loads it with the pump, so every step is fired by real gate edges. vtune is
set by ``.ic`` and the run starts without an operating point, because the
deck's operating point does not converge at ff. The gates settle within the
first reference period, and every figure is taken later. The line input is
represented by two inverter inputs on ref and on refx until the delay element
is available. The lone tap_buffer for the replica check is fed by a ramp with
the 20 to 80 % time of ref and loaded by one dff_pd clock pin, like ref_ra.
One corner takes about 110 s with two simulations at a time.
