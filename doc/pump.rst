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

cint is 0.9 pF and each reservoir 2 fF, all ideal and scaled by cap_scale.
cint is set by ``.param cint_value`` at the top of the pump netlist, so the
loop can resize it in one place. The precharge switches go to a rail and are
single devices. The share switches see vtune anywhere between 0.1 and 0.6 V,
so they are transmission gates.

========== ==================== ==================================================
Switch     Device               Why this size
========== ==================== ==================================================
up         PMOS, 3 fins         3.9 kOhm near vdd at ss, cup reaches vdd in 6 time
                                constants of the pulse
dnx        NMOS, 2 fins         3.8 kOhm near vss at ss
upx, dn    NMOS + PMOS, 6 + 6   share time constant at most 6.1 ps at ss
preset     NMOS + PMOS, 2 + 2   the 15 kOhm divider sets the speed, small for leakage
========== ==================== ==================================================

The preset divider is two 30 kOhm resistors (res_scale) between a 3-fin PMOS
header and a 2-fin NMOS footer, and it draws current only while preset is
asserted. vtune reaches mid-supply with a time constant of 12 to 25 ns.

The measured step is 1 to 42 % above the ideal formula. The reservoir node
also carries its wire, the junctions of three switches and the charge that
the gate edges couple in. The up reservoir overshoots vdd by about 20 mV when
``up`` closes (fast-hot crossing), which counts most where vdd - vtune is
small. The loop uses the measured steps, not the formula.

In fine mode (frz = 1) only the share switches move. A share leaves the
reservoir at vtune, so the next share of the same reservoir moves almost
nothing. The second step after a refresh is under 0.6 % of the first at every
corner and is set by gate coupling and by the leakage that refills cup.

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
each three inverters tapered 3:2, 6:4 and 12:16 fins. Cross-coupled pairs tie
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

Every stage output is loaded as a line tap is: the next element and two tap
buffers, each of which drives one standard gate. On ref the two tap buffers
give the detector clock (ref_ra) and the monitor clock (ref_rm). On refx they
give the detector clock (refx_rb) and a dummy. ref_ra and cn16 are therefore
the same tap buffer driven by the same kind of edge, so the detector flips
near zero phase error with no trim, and the 8 kOhm inputs of the earlier
replicas (whose spread followed res_scale and not the transistors) are gone.
The logic clocks refl and refxl leave one stage ahead of ref, from a tap
buffer of stage 3 through its inverter load and a 4-fin inverter, so that ref
and refx carry no extra load. The block has 210 transistors.

=================== =============== =========================================================
Device              Fins            Why this size
=================== =============== =========================================================
input, split        3:2             threshold within 12 mV of mid-supply at every corner
chain stages 1, 2   3:2, 6:4        taper toward the output stage
chain stage 3       12:16           its rise crosses the other side's fall where stage 1
                                    passes on the least offset (element 1 error 0.004 ps
                                    at tt against 0.25 ps with 9:7, band 4, 0.35 V)
pairs               as the stage    pull the chains together, the output pair at 3:2 trims
element stages      delay_element   the line's own element, vtune and band
stage loads         2 tap_buffer    the load of a line tap, each buffer with one inverter
refl, refxl         4:4             up to six gates of div4 and deser4
=================== =============== =========================================================

The line input bench (``benches/refbuf_line.py``) runs refbuf ahead of the
transistor line with its phase and control loads, the detector and the
monitor, at a held band and vtune, and prints the delay of every element over
the last whole cycle. It was run in the band of each corner's cycles run, at
the balance point of its search (tt, ss) or at the vtune measured during the
run (ff), schematic with 0.15 fF of wire:

====================================== ======= ======= =======
Figure                                 tt      ss      ff
====================================== ======= ======= =======
band                                   4       2       5
vtune (V)                              0.221   0.332   0.158
element delay, elements 6 to 16 (ps)   15.90   15.67   15.60
element 1 minus the rest (ps)          0.025   0.131   -0.280
element 2 minus the rest (ps)          -0.015  -0.084  0.177
ref to ref_ra (ps)                     10.13   11.99   8.08
n16 to cn16 (ps)                       10.15   11.99   8.09
refbuf stages, ref0 to ref (ps)        56.2    57.1    54.1
====================================== ======= ======= =======

The tight end is ff at the low end of vtune, where element 1 is 0.28 ps fast
against the 0.3 ps allowed. The two detector clocks and the control taps they
are compared with agree within 0.02 ps at every corner.

ref and refx now cross like a pair of taps. At tt the rise of ref comes
3.39 ps before the fall of refx, as the rise of p8 comes 3.37 ps before the
fall of n8 (line input bench), where ref0 and refx0 are -1.38 ps apart. The
refbuf part of the pump bench, run once at tt with the stages at band 3 and
0.35 V, reads a crossing skew of 0.84 ps (0.09 ps with the earlier buffer),
a pair duty error of 0.08 ps and a replica error of 0.13 ps. Only rising
edges time the phases, so the skew moves no spacing.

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
refbuf       refin ref refx ref_ra refx_rb ref_rm refl refxl vtune b0 b1 b2 vdd vss
============ =========================================================================

up_b, upx_b and dn_b are active low. vtune is the only analog port. refbuf
takes vtune and the band bits for its element stages.

Results
-------

From the pump bench at each corner, run before the pulse windows moved from
3 to 7 tau to 5 to 9 tau and before the replica inputs got their 8 kOhm. The
hot column is ff at 125 °C and 0.665 V, the fast-hot crossing. The pump bench
was run again at tt after both changes: the steps and leakage did not move
(973 and 900 uV at 0.35 V), the pulses are 56.5 to 59.7 ps wide with a gap of
at least 17.0 ps, and the precharge now opens 103 ps after ref. The replica
row below predates the 8 kOhm and now reads about 3 ps more, by design. The
other corners have not been run again. The pump bench has not been run with the
reference buffer of element stages, so its refbuf rows describe the earlier
buffer.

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
