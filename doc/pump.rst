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

cint is 1.35 pF, cup 1.4 fF and cdn 3.1 fF, all ideal and scaled by
cap_scale. The loop locks low in vtune (0.25 to 0.35 of vdd), where an up
share sees about three times the gap of a down share, so cdn is the larger
reservoir and the up and down steps meet near 0.3 of vdd.
They are set by ``.param cint_value``, ``cup_value`` and ``cdn_value`` at
the top of the pump netlist, so the loop can resize them in one place. The
share switches see vtune anywhere between 0.1 and 0.6 V, so they are
transmission gates.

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
                                    (step sweep, ss, 0.25 to 0.65 of vdd)
preset         NMOS + PMOS, 2 + 2   the divider (15 kOhm) sets the speed, small for leakage
============== ==================== ==================================================

The preset divider is 54 kOhm over 21.5 kOhm (res_scale) between a 3-fin
PMOS header and a 2-fin NMOS footer, and it draws current only while preset
is asserted. Header and footer add about 2.8 kOhm each, so vtune settles
at 0.30 of vdd, in the middle of the lock window, and the resistors still
make 15 kOhm in parallel. A preset run from 0.1 V (a copy of the pump
bench's preset deck started from an operating point, schematic) reads the
level at 0.2992, 0.2988 and 0.2988 of vdd and the time constant at 26.8,
36.4 and 25.2 ns at tt, ss and ff (design note on the third drift attempt).
With the earlier 30 kOhm over 30 kOhm divider and preset low the divider
floated up to about 0.61 V (ff at 125 °C and 0.665 V), and the 2+2-fin switch
leaked under 0.3 nA from it. That case was not run with the present divider.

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

The loop now locks at 0.25 to 0.35 of vdd, low in vtune, where the line
keeps its tuning range for the heating ramps (see the design notes on the
drift attempts). There a pair of equal reservoirs gives up steps about three
times the down steps, so cup is 1.4 fF and cdn 3.1 fF. An up event moves
vtune by 1.45e-3 of its gap to vdd and a down event by 2.63e-3 of vtune
(step sweep at tt from 0.105 to 0.315 V, schematic), and the model bench's
step table reads 0.130 to 0.288 ps over the window at tt, ss and ff (second
drift attempt, model bench on schematic tables). The rest of this section
and the tables below describe the sizing of cint with the earlier 2 fF
reservoirs and the window of 0.3 to 0.55 of vdd.

The step in line delay is the step in vtune times the line's gain, and the
gain falls steeply with vtune: about 0.3 ps/mV at 0.3 of vdd and under
0.02 ps/mV at 0.7 of vdd. An up step also shrinks as vtune rises, since it
is set by vdd - vtune, so the up step in ps falls by more than twentyfold
across 0.3 to 0.7 of vdd. Keeping every step within 0.08 to 0.35 ps allows a
ratio of 4.4, so no sizing meets it over that window. We take the centre
window as 0.3 to 0.55 of vdd. There every band still spans about two band
steps of d16 or more at each corner, so the band re-centring can always bring the
lock point into it, and the largest step is 3.1 to 3.3 times the smallest
at each corner, 4.0 times over all four columns of the results. cint is 1.35 pF, which puts the two ends at about the same
margin from their limits: every step over the window lies within 0.083 ps
(tt, band 0, up event at 0.55 of vdd) and 0.331 ps (the fast-hot crossing,
band 4, up event at 0.3 of vdd). At 1.2 pF the crossing read 0.372 ps. Over
0.3 to 0.645 of vdd the smallest step falls to 0.031 ps. At 1.35 pF the
largest step gives t63 = 4.8 ns and 33 MHz of equivalent bandwidth, under
the 50 MHz of the bandwidth row. The preset time constant grows with cint,
by 1.5 times against the 0.9 pF it was measured with.

Leakage in fine mode
--------------------

The leakage sweep holds vtune and both reservoirs by sources with the pump
idle in fine mode, the preset switch off and the delay elements of the
line on vtune (17 when the figures here were measured, 18 since), and reads the current into vtune and into each reservoir.
Whatever leaks into a reservoir after a share reaches vtune at its next
share, so it counts as leakage onto vtune. The drift is that current over
the vtune capacitance, which the same run takes from a 10 mV ramp (cint plus
about 60 to 110 fF of varactors). With the guarded precharge switches, the
remaining leakage is mostly the varactors' gate tunnelling, which flows into
vtune at low vtune and out of it at high vtune, and changes little from
-40 to 125 °C.

The refresh capacity is the smallest step over the longest refresh interval
(8 ns with word-counted refresh). It must be at least three times the worst
drift that leakage puts on the line, taken here as the largest drift of the
sweep times the largest gain in the window. It is at most about 0.2 fs/ns,
and the capacity is 56 to 143 times that over the corners and the crossing.
With the single-device precharge switches and cint at 0.9 pF the crossing
drifted by up to 22 uV/ns, 8.1 fs/ns of line delay, which a step of 0.08 ps
every 8 ns (10 fs/ns) does not cover three times.

A reservoir just refreshed waits for its share with the full supply across
one switch. The worst loss is that of cup at the top of the sweep at the
fast-hot crossing, 7.4 % of its deliverable charge in one reference cycle,
against 10 %.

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

Refresh grant timing
--------------------

In fine mode a refresh passes pulse_gen only in the p-half precharge window of
the period that slot marks. div4 raises slot with each rising ``clk_logic``,
and dll_ctrl raises ``refresh_up`` or ``refresh_dn`` from a flip-flop on the
same edge and holds it for one logic cycle. The request therefore falls, by
its own delay d, after the next rising ``clk_logic``, while the next slot is
open. That slot's precharge window opens half a period and 5 tau (328 ps)
after refx, and the gates add 20 to 37 ps. A request whose delay lies near
that window can reach the first slot's window late and still be high in the
second slot's, so the grant gives two precharges or a shortened one. dll_ctrl
must keep that delay below 250 ps at ss (dll_ctrl, Drift tracking),
which the flow is to check, and the ``refresh`` bench shows what happens on
either side of that bound.

The bench first places ``clk_logic`` and slot. A short transient clocks the
transistor div4 as refbuf does, from a tap-shaped source at refbuf's stage 3
through its tap buffer, the inverter behind it and the refxl driver, with the
clock pins of both deserializers and the monitor as loads. Edges are given
from the control tap of refx, and refbuf's last stage is taken as one element
delay, as in lock. The second transient runs pulse_gen and the pump with the
taps from locked sources, ``frz`` and ``pump_en`` high and every decision up
(0), so cup is shared back to vtune in every half. slot and ``refresh_up`` are
logic waveforms at the measured places, and each grant is raised d after
``clk_logic`` and held four periods. A precharge is counted from cup as a
share of the swing from vtune to vdd: from 0.25 it counts, and from 0.9 it is
full. The largest move of cup at rest is under half that threshold (table
below), and a full precharge reads 1.03 to 1.09.

Grants are packed five periods apart in one run, which the logic never does.
The row runs only the up side, to keep a corner near 150 s of one core. The
down side has the same gates up to its own NOR, and it was run once at ss with
``DAMTAP_REFRESH_SIDES=dn`` (below). The notes on the refresh bench's cost and
on the rest level of the reservoir give the reasons for these choices.

The results below are from the refresh bench at each corner (schematic, 0.15
fF of wire on every net, vtune starting at 0.425 of vdd). Each grant cell
gives the precharges counted and then the vtune step of the grant over that of
the grant at d = 0. A partial precharge is given by its peak.

====================================== ========== ========== ==========
Figure                                 tt         ss         ff
====================================== ========== ========== ==========
clk_logic after the refx tap (ps)      19.5       30.8       11.9
slot opens after the refx tap (ps)     30.0       44.8       20.1
slot closes after the next (ps)        23.4       36.5       14.7
step of the grant at d = 0 (uV)        776        696        863
largest move of cup at rest            0.079      0.058      0.108
====================================== ========== ========== ==========

========= ==================== ==================== ====================
d (ps)    tt                   ss                   ff
========= ==================== ==================== ====================
0         1, 1.000             1, 1.000             1, 1.000
150       1, 0.998             1, 0.998             1, 0.998
250       1, 0.996             1, 0.998             1, 0.996
290       1, 0.995             1, 0.984             1, 0.994
310       1, 0.991             partial 0.81, 0.834  1, 0.992
330       2, 1.837             1 (peak 0.96), 0.911 2, 1.893
350       1, 0.985             1, 0.988             2, 1.905
380       1, 0.986             1, 0.990             1, 0.983
========= ==================== ==================== ====================

===================================== ======= ======= =======
Figure                                tt      ss      ff
===================================== ======= ======= =======
refresh_single_max_delay_ps           310     290     310
refresh_double_count                  1       1       2
refresh_delay_ok                      1       1       1
===================================== ======= ======= =======

Every grant up to 290 ps gives one full precharge at every corner, and the
first sampled delay that goes wrong lies 60 ps (ss) to 80 ps (tt, ff) above
the 250 ps bound. The band of trouble is narrower than the 290 to 380 ps that
the design review gives. At tt and ff a request at 330 ps gives two full
precharges. At ss both pulses of a straddling request are short: at 310 ps one
fills cup to 0.81 of its swing and the other reaches the switch but moves cup
too little to count, so the grant gives 0.83 of a step, and at 330 ps a single
pulse reaches the switch and gives 0.91 of a step. The single steps shrink by
about 0.2 % a grant because each grant raises vtune. An earlier run of the
same bench at tt, with delays of 0, 100, 200, 250, 300, 350, 400 and 500 ps,
gave one full precharge for each of them, since 300 and 350 ps fall just
outside the band at tt and a request at 400 ps or later comes after the first
window and is counted once, in the second. The down side at ss goes wrong at
the same delay: one full discharge for every grant up to 290 ps and at 330 to
380 ps (0.96 to 0.99 of a step), and one full and one partial discharge at 310
ps (1.41 steps of 492 uV). One corner takes 150 to 160 s of one core.

Reference buffer
----------------

refin drives a 3:2-fin inverter, and a second one makes the split node. The
ref chain starts from the first inverter and the refx chain from the second,
each three inverters tapered 3:2, 6:4 and 12:18 fins. Cross-coupled pairs tie
the chains at every stage and pull out the one-inverter lead of the ref chain.
The note on the reference splitter explains why the usual pass-gate splitter
was dropped.

The inverter pair (ref0 and refx0) then drives four delay elements in a
row, and ref and refx are the outputs of the fourth. The stages run on the
line's own vtune and band bits, so their edges track those of the line taps
at every corner and operating point. Element 1 of the line therefore sees the
input edge that element 5 would see, and elements 1 and 2 lie within 0.3 ps
of the rest at every corner (line input bench below). Fewer stages are not
enough, because an element passes on about -0.6 of the offset between the
rise of one input and the fall of the other, so the error alternates and
dies out slowly (see the note on the line input stages).

The outputs of stages 1 to 3 are loaded as a line tap is: the next element
and two tap buffers, each of which drives one standard gate. ref carries
three tap buffers, one for each flip-flop that samples at ref: the detector
clock (ref_ra) and the clocks of the monitor's two window flip-flops (ref_re
and ref_rl). refx carries three as well: the detector clock (refx_rb), the
clock of the monitor's sticky logic (refx_rs) and a dummy. Each drives one
gate, so the window flip-flops sample where the detector does (design note on
the monitor's clock skew). ref_ra and cn16 are the same tap buffer with the
same load, so the detector flips near zero phase error with no trim, and the
8 kOhm inputs of the earlier replicas (whose spread followed res_scale and
not the transistors) are gone. ref's edge is a little slower than n16's,
since it drives one tap buffer more, and ref_ra lags ref by 0.06 to 0.18 ps
more than cn16 lags n16 (table below). The logic clocks refl and refxl leave
one stage ahead of ref, from a tap buffer of stage 3 through its inverter
load and a 4-fin inverter, so that ref and refx carry the sampling clocks
alone. The block has 218 transistors.

=================== =============== =========================================================
Device              Fins            Why this size
=================== =============== =========================================================
input, split        3:2             threshold within 12 mV of mid-supply at every corner
chain stages 1, 2   3:2, 6:4        taper toward the output stage
chain stage 3       12:18           its rise crosses the other side's fall where stage 1
                                    passes on the least offset: elements 1 and 2 within
                                    0.27 ps of the rest at every corner, against 0.34 ps
                                    with 12:16 and 0.28 ps with 12:20 (line input bench)
pairs               as the stage    pull the chains together, the output pair at 3:2 trims
element stages      delay_element   the line's own element, vtune and band
stage loads         2 tap_buffer    the load of a line tap, each buffer with one inverter
ref, refx loads     3 tap_buffer    one a sampling clock, each with one gate (skew bench)
refl, refxl         4:4             up to six gates of div4 and deser4
=================== =============== =========================================================

The line input bench (``benches/refbuf_line.py``) runs refbuf ahead of the
transistor line with its phase and control loads, the detector and the
monitor, at a held band and vtune, and prints the delay of every element over
the last whole cycle. It was run in the band of each corner's cycles run, at
the balance point of its search (tt, ss) or at the vtune measured during the
run (ff), schematic with 0.15 fF of wire, with three tap buffers on ref and
refx and 12:18 output inverters:

====================================== ======= ======= =======
Figure                                 tt      ss      ff
====================================== ======= ======= =======
band                                   4       2       5
vtune (V)                              0.221   0.332   0.158
element delay, elements 6 to 16 (ps)   15.89   15.67   15.60
element 1 minus the rest (ps)          0.098   0.270   -0.196
element 2 minus the rest (ps)          0.114   0.136   0.250
ref to ref_ra (ps)                     10.21   12.16   8.15
n16 to cn16 (ps)                       10.13   11.98   8.10
refbuf stages, ref0 to ref (ps)        56.6    57.6    54.4
====================================== ======= ======= =======

The tight end is ss, where element 1 is 0.27 ps slow against the 0.3 ps
allowed. With two tap buffers on ref and refx and 12:16 inverters, element 1
read 0.025, 0.131 and -0.280 ps and the detector clocks agreed with their
control taps within 0.02 ps. The third tap buffer slows ref's edge, so ref_ra
now lags by 0.08, 0.18 and 0.06 ps more than cn16, which moves the static
error by about as much (design note on the monitor's clock skew).

ref and refx now cross like a pair of taps. At tt the rise of ref comes
3.39 ps before the fall of refx, as the rise of p8 comes 3.37 ps before the
fall of n8 (line input bench), where ref0 and refx0 are -1.38 ps apart. The
refbuf part of the pump bench, run once at tt with the stages at band 3 and
0.35 V, reads a crossing skew of 0.84 ps (0.09 ps with the earlier buffer),
a pair duty error of 0.08 ps and a replica error of 0.13 ps. Only rising
edges time the phases, so the skew moves no spacing. Neither the pump bench
nor the figures of this paragraph were run again with three tap buffers on
ref and refx.

The cycles run of the whole deck with this buffer gives (schematic):

====================================== ======= ======= =======
Figure                                 tt      ss      ff
====================================== ======= ======= =======
worst spacing against T/32 (ps)        0.231   0.192   0.250
wrap p16 to n1 (ps)                    15.78   15.72   15.83
wrap n16 to p1 (ps)                    15.86   15.82   15.88
static error (ps)                      -0.104  0.133   -0.331
correction_ok                          1       1       1
up step of one event (mV)              1.15    0.82    1.34
down step of one event (mV)            0.52    0.77    0.29
vtune before the events (mV)           236.7   333.3   158.2
seconds a reference cycle              60.4    58.9    56.2
====================================== ======= ======= =======

The step is read from just before a share opens to just before the next
share opens (see the note on reading the event step). vtune before the events
lies 16, 1.4 and 47 mV above the balance point that the search reports (220.7,
332.0 and 111.1 mV), which is the initial condition of its runs and not a
measured level. This has not been looked into. The cycles ran three at a time
beside other jobs on the machine, so their seconds a cycle are high by an
unknown share.

Ports
-----

============ =========================================================================
Block        Ports
============ =========================================================================
pump         up_b upx upx_b dnx dn dn_b preset vtune vdd vss
pulse_gen    cp5 cp9 cp10 cp14 cn5 cn9 cn10 cn14 early_a early_b frz pump_en refresh_up
             refresh_dn slot up_b upx upx_b dnx dn dn_b vdd vss
refbuf       refin ref refx ref_ra refx_rb ref_re ref_rl refx_rs refl refxl vtune b0 b1 b2
             vdd vss
============ =========================================================================

up_b, upx_b and dn_b are active low. vtune is the only analog port. refbuf
takes vtune and the band bits for its element stages.

Results
-------

The step and leakage figures below come from ``step_sweep`` and
``leakage_sweep`` at each corner, with cint at 1.35 pF, run through the
signoff header and cell netlist (schematic, 0.15 fF of wire on every net).
The hot column is ff devices at 125 °C and 0.665 V, the fast-hot crossing,
set by ``--at temp=125 --at vdd=0.665`` on ``signoff sim``. The steps in ps
combine each sweep with a centre line table of the same corner (the line at
0.2 to 0.8 of vdd in steps of 0.1), at 41 points across 0.3 to 0.55 of vdd.
The lock point is the band whose d16 reaches 250 ps nearest the middle of the
window. The worst line drift takes the largest drift of the sweep times the
largest gain of any band in the window. The step sweep ran at 0.25 to 0.65 of vdd in
steps of 0.05 and the leakage sweep at 0.3, 0.45 and 0.6 of vdd. The sweeps
and the line tables were run as separate jobs and combined by the code of
the ``pump_tables`` bench, which has not yet been run end to end.

The up event, in ps of d16 over 0.3 to 0.55 of vdd:

====== ============== ============== ============== ==============
Band   tt             ss             ff             ff hot
====== ============== ============== ============== ==============
0      0.083 to 0.265 0.094 to 0.282 0.087 to 0.272 0.106 to 0.327
1      0.085 to 0.267 0.093 to 0.284 0.089 to 0.265 0.112 to 0.329
2      0.087 to 0.264 0.099 to 0.281 0.097 to 0.269 0.118 to 0.321
3      0.089 to 0.266 0.092 to 0.284 0.089 to 0.258 0.108 to 0.330
4      0.088 to 0.253 0.095 to 0.277 0.087 to 0.283 0.104 to 0.331
5      0.094 to 0.273 0.097 to 0.273 0.095 to 0.264 0.109 to 0.320
6      0.098 to 0.256 0.102 to 0.283 0.097 to 0.259 0.116 to 0.325
7      0.093 to 0.269 0.097 to 0.278 0.097 to 0.262 0.112 to 0.320
====== ============== ============== ============== ==============

The down event:

====== ============== ============== ============== ==============
Band   tt             ss             ff             ff hot
====== ============== ============== ============== ==============
0      0.096 to 0.127 0.112 to 0.131 0.099 to 0.119 0.120 to 0.146
1      0.098 to 0.125 0.111 to 0.134 0.101 to 0.123 0.126 to 0.146
2      0.101 to 0.124 0.118 to 0.128 0.104 to 0.119 0.129 to 0.139
3      0.102 to 0.123 0.111 to 0.135 0.101 to 0.127 0.122 to 0.149
4      0.102 to 0.127 0.113 to 0.135 0.097 to 0.137 0.118 to 0.162
5      0.103 to 0.126 0.113 to 0.135 0.103 to 0.115 0.123 to 0.143
6      0.104 to 0.120 0.119 to 0.135 0.103 to 0.113 0.129 to 0.150
7      0.106 to 0.124 0.116 to 0.135 0.104 to 0.114 0.126 to 0.143
====== ============== ============== ============== ==============

======================================== ======= ======= ======= =======
Figure                                   tt      ss      ff      ff hot
======================================== ======= ======= ======= =======
largest step, 0.3 to 0.55 of vdd (ps)    0.273   0.284   0.283   0.331
smallest step, 0.3 to 0.55 of vdd (ps)   0.083   0.092   0.087   0.104
smallest step, 0.3 to 0.645 of vdd (ps)  0.032   0.040   0.031   0.048
t63 of a 10 ps step at the largest (ns)  5.78    5.54    5.57    4.76
equivalent bandwidth (MHz)               27.5    28.7    28.6    33.4
least share time constants               11.6    6.7     19.7    15.2
longest share time constant (ps)         4.21    6.60    2.63    3.19
up step at 0.3 of vdd (uV)               935     835     1036    938
down step at 0.3 of vdd (uV)             378     350     412     377
up step at 0.55 of vdd (uV)              610     541     680     618
down step at 0.55 of vdd (uV)            700     644     766     695
======================================== ======= ======= ======= =======

====================================== ======= ======= ======= =======
Figure                                 tt      ss      ff      ff hot
====================================== ======= ======= ======= =======
vtune capacitance at 0.45 of vdd (fF)  1425    1609    1255    1238
drift at 0.3 of vdd (uV/ns)            0.135   0.238   0.086   0.336
drift at 0.45 of vdd (uV/ns)           -0.065  -0.000  -0.172  -0.059
drift at 0.6 of vdd (uV/ns)            -0.362  -0.235  -0.682  -0.549
reservoir refill, largest (nA)         0.009   0.021   0.014   0.050
lock band                              5       1       7       4
lock vtune (V)                         0.267   0.258   0.230   0.300
d16 gain there (ps/mV)                 0.253   0.290   0.251   0.239
line drift there (fs/ns)               -0.007  -0.029  -0.016  0.015
worst line drift (fs/ns)               0.107   0.081   0.195   0.203
refresh capacity (fs/ns)               10.4    11.6    10.9    13.0
capacity over worst drift              97      143     56      64
refreshed cup, loss a cycle (%)        0.11    3.50    0.01    7.38
refreshed cdn, loss a cycle (%)        0.10    1.50    0.00    4.33
====================================== ======= ======= ======= =======

Earlier pump bench
------------------

These rows come from the pump bench at each corner with the single-device
precharge switches and cint at 0.9 pF, before the pulse windows moved from 3
to 7 tau to 5 to 9 tau and before the replica inputs got their 8 kOhm (the
step and leakage rows of that run are replaced by the tables above). At tt
after both changes the pulses were 56.5 to 59.7 ps wide with a gap of at
least 17.0 ps, and the precharge opened 103 ps after ref. The replica row
predates the 8 kOhm and now reads about 3 ps more, by design.

The pump bench was run again at ss with the guarded precharge switches and
cint at 1.35 pF. The precharge pulses are 59.5 to 64.2 ps wide and open
115 ps after the edge, the least gap to a share is 13.4 ps, and the second
fine-mode step is -0.0006 of the first. The share pulses end 1.6 to 4.3 ps
past their half period, with the old pump as well, so the bench prints
pulse_gen_ok = 0 (see the note on the share end at ss). A refreshed cup at
vtune = 0.6 V, 0.9 of vdd and above the window, loses 11.7 % of its
deliverable charge a cycle, against 6.0 % with the single device. The
preset settles to 4.7 mV below vdd/2 with a time constant of 36 ns. The
other corners have not been run with the new pump.

=================================== ======= ======= ======= =======
Figure                              tt      ss      ff      ff hot
=================================== ======= ======= ======= =======
fine mode, second over first step   -0.001  0.003   0.000   0.006
narrowest pulse (ps)                56.6    53.6    57.9    56.4
widest pulse (ps)                   60.0    60.5    60.2    60.1
ref/refx crossing skew (ps)         0.09    0.09    0.04    0.06
pair duty error delta (ps)          0.07    -0.10   0.16    -0.05
replica minus lone tap_buffer (ps)  0.20    0.29    0.15    0.19
preset level, 30k/30k (mV, vdd/2)   1.3     -0.6    2.2     1.8
=================================== ======= ======= ======= =======

Benches
-------

``step_sweep(folder, vtunes, temp=None)`` in the ``damtap.pump`` package fires
one fast-mode up event and then one down event through pulse_gen at each
starting vtune, with the n-half windows held shut, and returns the vtune
moves in mV. vtune is read just before each precharge and after each share
closes. ``leakage_sweep(folder, vtunes, temp=None)`` holds vtune and both
reservoirs by sources with the pump idle in fine mode and the 17 delay
elements on vtune, in three states (both reservoirs at vtune, cup at vdd,
cdn at vss), and returns the drift in uV/ns (positive when vtune rises)
together with ``reservoir_droop_pct``. It runs a 1.75 ns transient from an
all-zero start rather than an operating point, which does not converge at ff
(see the note on the leakage operating point). Both take an optional
temperature, written as a ``.temp`` card after the header's, and the
fast-hot crossing's leakage moved from -0.34 to +56 uV/ns (cup refreshed,
vtune at 0.35 V, ff) when 125 °C replaced -40 °C, so the card takes effect.
``step_table(steps, line_table, window)`` turns a sweep and a line table of
the same corner into ps of d16 for every band.

The ``pump_tables`` bench runs all three at the corner that signoff sets and
prints the step extremes, the drift and the refresh capacity. It measures its
own centre line table. The ``pump_line`` script makes that table alone
(``line.measure_table`` on the centre grid), which took 5 to 21 minutes a
corner on a loaded machine, and the two sweeps took 3 to 6 minutes a corner
with one simulation at a time.


The ``pump`` bench drives pulse_gen from tap and mode waveforms through 1 kOhm
and loads it with the pump, so every step is fired by real gate edges. vtune is
set by ``.ic`` and the run starts without an operating point, because the
deck's operating point does not converge at ff. The gates settle within the
first reference period, and every figure is taken later. The line input is
represented by two inverter inputs on ref and on refx until the delay element
is available. The lone tap_buffer for the replica check is fed by a ramp with
the 20 to 80 % time of ref and loaded by one dff_pd clock pin, like ref_ra.
One corner takes about 110 s with two simulations at a time.

The ``refresh`` bench (``benches/refresh.py``, with its measurements in
``damtap.refresh``) runs the logic clock timing and one grant run at the
corner that signoff sets, one simulation at a time, and prints the counts and
steps of every grant with the three figures of the table above.
``DAMTAP_REFRESH_SIDES`` (up, dn or both) picks the sides, up by default. Its
row ``refresh_delay`` asks for ``refresh_delay_ok`` = 1. The reservoir count
is ``precharge_events`` and ``count_precharges``, and ``refresh_figures``
turns the counts of a sweep into the figures.
