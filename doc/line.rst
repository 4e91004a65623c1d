Delay line
==========

The line is sixteen pseudo-differential delay elements and a dummy
seventeenth. Element 1 takes ref and refx, element k gives the true tap p_k
and the complement tap n_k, and element 17 loads element 16 like every
other element and gives d17p and d17n. A rising ref reaches p_k after k
element delays and a rising refx reaches n_k after k element delays, so in
lock 16 tau is half a reference period (tau = 15.625 ps at 2.0 GHz).
ref and refx come from four delay elements at the end of the reference
buffer, which run on the line's vtune and band, so element 1 is driven by
the edge of a tap like every other element.

Every tap drives exactly two equal tap buffers, one for the phase path and
one for the control path. The phase path goes on through a phase buffer to
a lane sampler, and phase j is p(j+1) for j below 16 and n(j-15) above. The
control buffers are the ports cp_k, cn_k and cd17n, each loaded by its user
with one standard gate. The control buffer of d17p and both phase paths of
element 17 end in an inverter input inside the line, so element 17 sees the
same load as the rest.

Cells and blocks
----------------

=============== ==================================================================== =======
Cell            Ports                                                                Kind
=============== ==================================================================== =======
delay_element   inp inn outp outn vtune b0 b1 b2 vdd vss                             leaf
tap_buffer      in out vdd vss                                                       leaf
phase_buffer    in phase vdd vss                                                     leaf
sampler_load    clk vdd vss                                                          leaf
delay_line      ref refx vtune b0 b1 b2 p1..p16 n1..n16 d17p d17n vdd vss            SPICE
line            ref refx vtune b0 b1 b2 ph0..ph31 cp1..cp16 cn1..cn16 cd17n vdd vss   SPICE
=============== ==================================================================== =======

Delay element
-------------

A strong inverter from inn drives outp and one from inp drives outn, and
two weak inverters cross-couple the outputs so that they stay complementary
and cross together. Each output carries an NMOS varactor with its gate on
the output and its source and drain on vtune, and three band varactors.
Raising vtune takes the vtune varactor out of inversion for more of the
output swing, so the delay falls.

The band varactors are binary weighted (2, 4 and 8 fins). An inverter in
the element drives their channel side from the band bit: with the bit set
the channel sits at 0 V and the varactor loads the output like the vtune
varactor at its low end, with the bit clear it sits at vdd and adds only its
overlap capacitance. A higher code adds load, so band 0 is the fastest.

=============== ============ ======= ==============================================================
Device          Fins         Length  Reason
=============== ============ ======= ==============================================================
strong n and p  7            40 nm   twice minimum length for flicker noise and matching; band 0 at
                                     the top of vtune reaches 2.1 GHz at ss with margin
weak n and p    1            40 nm   one seventh of the strong drive, enough to hold the outputs
                                     complementary without slowing them much
vtune varactor  15           160 nm  long channel: about fifteen times more capacitance in inversion
                                     than off, so little fixed load for the tuning it gives
band varactors  2, 4, 8      140 nm  binary steps, long for the same reason
bit inverters   1            20 nm   static nodes, they only hold the varactor channels
=============== ============ ======= ==============================================================

The tap buffer is two 2-fin inverters, so every tap sees the same input load
as an ``inv`` and the buffer drives one such input and its wire in about
3 ps. The phase buffer has a 2-fin first stage (the same tap load) and a
4-fin second stage for the eight fins of the sampler clock input. The
sampler load is the clocked tail (4 fins) and the two precharge devices (2
fins each) of a StrongARM sampler. With the inputs balanced at rest the
tail and the outputs move together, so their drains share one node.

The varactors stop tuning when the output no longer drives their gate
above threshold over vtune. With LVT devices this happens near 0.45 V, so
the upper part of the vtune window (above about 0.7 of vdd) tunes little
and the delay gain there is close to zero. The loop must take its steps
from the measured gain at each point.

Line bench
----------

The bench drives ref and refx as a 2.0 GHz pair with 12 ps source edges
through two inverter stages (one ``inv``, then three in parallel), loads
every phase with a sampler load and every control tap with an inverter, and
gives every net its wire capacitor. Band bits and vtune are ideal bench
sources. The usable vtune window is 0.1 to 0.9 of vdd, because the pump's
steps grow too small near the rails, and the bench takes five points across
it in every band.

All eight bands run in one transient. In each band the first edge crosses
the whole line with vtune at one end of the window, vtune then steps
through the three inner points, and a last edge crosses with vtune at the
other end. The two end edges give every tap delay exactly. At an inner
point, every element crossing during the hold is scaled between that
element's own delays at the two ends, and the mean of these shares places
every tap delay between its end values. The run starts from 0 V with the
supply ramping up, so it needs no operating point. It takes about 4.5
minutes of one core a corner.

From d16 (p16 against ref at the line input) at the two ends of the window,
each band covers 1/(2 d16) of reference frequency. The bench prints the
ends of the covered interval that contains 2.0 GHz, the least overlap of
adjacent bands as a share of the narrower band's range, and some
informative figures.

==================================== ======================================================
Figure                               Meaning
==================================== ======================================================
fref_low_ghz, fref_high_ghz          ends of the covered interval that contains 2.0 GHz
band_overlap_pct                     least overlap of adjacent bands, negative for a gap
tau_band3_mid_ps                     element delay, band 3, vtune at 0.5 of vdd
tau_gain_band3_mid_ps_per_v          element delay gain there
d16_gain_band3_mid_ps_per_v          line delay gain there
band_spread_ratio                    slowest over fastest d16 over all bands and vtune
tuning_least_pct                     least tuning range of a band, as a share of its delay
                                     at mid-vtune
control_buffer_band3_mid_ps          mean control-path buffer delay
bench_seconds                        wall time of the bench
==================================== ======================================================

Results of the line bench at the three corners (schematic, wire load
0.15 fF):

==================================== ========= ========= =========
Figure                               tt        ss        ff
==================================== ========= ========= =========
fref_low_ghz                         1.466     1.196     1.684
fref_high_ghz                        3.449     2.550     4.551
band_overlap_pct                     87.8      88.1      87.8
tau_band3_mid_ps                     12.83     16.63     10.51
tau_gain_band3_mid_ps_per_v          -11.2     -13.6     -9.9
d16_gain_band3_mid_ps_per_v          -179      -218      -158
band_spread_ratio                    2.35      2.13      2.70
tuning_least_pct                     37.9      34.6      41.8
control_buffer_band3_mid_ps          9.5       12.7      7.1
bench_seconds                        224       235       272
==================================== ========= ========= =========

The tight ends are band 0 at the top of vtune at ss (2.55 GHz against
2.1) and band 7 at the bottom of vtune at ff (1.68 GHz against 1.8). At
every corner each band tunes by 34 % or more of its delay, and almost all
of that happens below 0.7 of vdd. In band 3 at ss, for example, the
element delay falls by 26, 19 and 9 ps/V over the first three steps of the
grid and by only 1 ps/V between 0.7 and 0.9 of vdd.

The loop model takes the table of ``damtap.line.measure_table``: per band
and vtune, tau, d16, the delay from the rising line input to every control
tap and the mean control buffer delay. Edges from refx through the n taps
are the mirror image of edges from ref through the p taps, so the two are
pooled and cn_k equals cp_k in the table.
