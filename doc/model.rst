Loop model
==========

The loop model (``damtap.model``) follows the loop edge by edge, one half
reference period at a time, with the line, detector, pump and monitor taken
from tables that the model bench measures at its corner. It is stepped one
logic cycle (four reference periods, eight half periods) a call, so that
dll_ctrl can drive it from cocotb at every clk_logic edge, and a million
logic cycles, one 2 ms temperature ramp, take seconds.

Interface
---------

.. code-block:: python

   loop = LoopModel(tables, frequency_hz, temperature_c, band, vtune_v)
   pd_a, pd_b, lol_hit = loop.logic_cycle(band, preset, pump_en, frz, refresh_up, refresh_dn)

The controls are dll_ctrl's outputs just after a rising clk_logic edge. They
act on the eight half periods of the logic cycle that starts with the refx
edge just before that clk_logic edge, because div4 runs on refx and the
pulse windows open five element delays after their edge. The call returns
what dll_ctrl samples at the next clk_logic edge.

================================  ==============================================================
Attribute or method               Meaning
================================  ==============================================================
``error_ps``                      phase error e at the last ref edge
``vtune_v``                       vtune now
``set_frequency(hz)``             reference frequency from the next logic cycle on
``set_temperature(c)``            temperature from the next logic cycle on
``record()``                      per logic cycle: time_ns, error_ps, vtune_v, band,
                                  up_events, down_events, refreshes
``half_record()``                 per half period (with ``half_periods=True``): time_ns,
                                  error_ps, vtune_v, early, event
``logic_cycle_packed(code)``      the same cycle with the six controls packed as dll_ctrl's
                                  controls vector packs them (band in bits 0 to 2, then preset,
                                  pump_en, frz, refresh_up, refresh_dn); returns
                                  pd_a + 16 pd_b + 256 lol_hit
``run_held(controls, cycles)``    cycles with the six controls held, in one compiled loop, with
                                  an optional temperature for each cycle
``shift_leakage(uv_per_ns)``      adds a drift to the leakage table at every vtune and
                                  temperature, as a bench current on vtune would (the ripple
                                  run document)
``damtap.model.drive``            closes the loop through a controller in Python
================================  ==============================================================

``LoopModel`` also takes ``duty_error_ps`` (refx late on T/2 by this much, so
the detectors leave a dead zone twice as wide), ``residual_ps`` (of the
replica clock path) and ``half_periods``.

``drive(loop, controller, cycles, on_cycle)`` calls
``controller(pd_a, pd_b, lol_hit)`` for the six controls before every cycle,
and ``on_cycle(loop, cycle)`` can change the frequency or temperature. The
cocotb harness calls ``logic_cycle_packed`` with the integer it reads from the
testbench and drives the integer it gets back, and the model bench holds a
mode through ``run_held``, which takes the same steps as ``logic_cycle``
called once a cycle.

Equations
---------

In each half period the model takes, in this order:

1. The line delays at the band, vtune v and temperature Θ, linear in v and
   Θ between the table's points and held at its ends: d16 (p16 against ref at
   the line input) and the detector-path delays of n16, n15 and d17n (the
   control tap from refx less the mean control buffer delay, which the
   replica buffer takes off the detector clock).

2. The phase error. With refx rising T/2 + δ after ref, the p-half (early_a
   at ref) and the n-half (early_b at refx) see

   .. math::

      e_a = D_{16} - T/2 + \delta, \qquad e_b = D_{16} - T/2 - \delta

   so the two detectors leave a dead zone of 2δ. The detector itself sees
   the detector-path delay in place of D16, plus a residual r of the replica
   (0 unless given).

3. The decision, early = 1 when the line is fast:

   .. math::

      \mathrm{early} = [\, e_{det} + r < s \,]

   where s is the data-minus-clock skew at which dff_pd flips
   (``damtap.digital.bbpd_offset``, bisected to 0.1 ps after a 0 from a
   bracket of ±0.5 ps, widened to ±2 ps when both ends read alike). The flip
   after a 1 lies 0.17 to 0.23 ps away on the digital bench, a hysteresis
   that the model leaves out. A 1 gives a down event, lower vtune and more
   delay.

4. The monitor at each ref edge: n15 must be ahead of ref and d17n behind
   it. Each window flip-flop flips at its own skew, s plus the measured
   delay of its sampling instant after the detector's (``damtap.skew``),
   read from a table over the line's temperatures. With the window
   flip-flops clocked as the detector is, that delay is a few hundredths of
   a ps, and the monitor trips near e = +16τ/15 and -16τ/17 (τ = D16/16), +16.7 and
   -14.7 ps at 2.0 GHz.

5. The pump. Each reservoir is followed as a voltage (u for cup, w for cdn).
   A share with cint moves both to

   .. math::

      v' = \frac{C_{int} v + C u}{C_{int} + C} = v + a (u - v)

   where a = C/(C + C_int) is taken from the measured step at v, so that a
   fast-mode event reproduces the step table exactly:
   a_up(v) = up(v)/(vdd - v) and a_dn(v) = dn(v)/v. In fast mode (pump_en,
   not frz) every half period precharges the reservoir the decision picks
   (u = vdd or w = 0) and shares it. In fine mode (frz) up and dnx stop,
   every half period still shares the reservoir the decision picks, and a
   refresh_up (refresh_dn) sets u = vdd (w = 0) in the first p-half of its
   logic cycle, the one that div4's slot covers. Repeated refreshes of one
   sign shrink by C_int/(C_int + C) each, and alternating shares without a
   refresh shrink by a each.

6. preset pulls vtune to the divider's level v_p, v' = v_p + (v - v_p)·exp(-T/(2τ_p)),
   with τ_p = 15 kOhm × cint from the pump netlist (20.3 ns at tt). v_p comes
   from the divider's resistors in the pump netlist (scaled by res_scale) with
   2.8 kOhm for each of its header and footer. The two 30 kOhm halves give
   vdd/2 at every corner, and the pump's preset run read 0.5005 of vdd at tt
   (schematic).

7. Leakage, v' = v + (dv/dt)(v, Θ)·T/2, from the leakage table (signed
   slope, positive when vtune rises).

Words and latency
-----------------

deser_a shifts early_a on refx and deser_b shifts early_b on ref, and both
load their word at the falling clk_logic, two reference periods into the
cycle, so the word that dll_ctrl reads at the next edge holds:

======  ======================================================
Word    Half periods (bit 0 first)
======  ======================================================
pd_a    p-halves 5 and 7 of the last cycle, 1 and 3 of this one
pd_b    n-halves 4 and 6 of the last cycle, 0 and 2 of this one
======  ======================================================

This holds while the word register loads after the last shift has settled
(deser4_load_margin_ps > 0 on the deser4 bench, which the model bench runs).
Otherwise every word is one reference period older. The monitor's collector
takes a cycle's misses at the next clk_logic edge and holds them one cycle,
so lol_hit reaches dll_ctrl one logic cycle after the cycle it covers.

Tables
------

``damtap.tables.measure`` runs every block bench through the corner's header
and cell netlist. Other temperatures use a header that includes the corner's
and then sets ``.temp``, and a one-line deck that reads ``temper`` confirms
that each override takes effect.

==================  =====================================================  ==================
Table               Bench                                                  Temperatures
==================  =====================================================  ==================
line                ``damtap.line.measure_table``, 8 bands x 5 vtunes      corner
line                the operating band and one two codes away              the other two
steps               ``damtap.pump.step_sweep``, 7 vtunes                   corner
steps               1 vtune (mid-supply), scaling the corner's table       the other two
leakage             ``damtap.pump.leakage_sweep``, 4 vtunes                all three
detector offset     ``damtap.digital.bbpd_offset`` after a 0               corner
monitor offsets     detector offset plus the window flip-flops' skew       all three
                    (``damtap.skew``, refbuf, bbpd and monitor, 0.1 ps)
word alignment      deser4 bench, 9 cycles (load margin)                   corner
refresh slot        div4 bench (division by 4, one-period slot)            corner
==================  =====================================================  ==================

The full line table costs about 4 minutes of one core, so at the two other
temperatures only two bands are measured. Every other band is scaled, vtune
point by vtune point, by the ratio of d16 that the operating band shows, and
the bench prints how far that scaling misses the second measured band
(``model_line_scaling_error_ps``).

The steps change by 4 % at most from -40 to 125 °C, and by nearly one ratio
at every vtune, so the other two temperatures measure one step point at
mid-supply and scale the corner's seven by its ratio (design note on the
table sweep cuts). The deser4 deck
stops after 9 reference cycles, once the first word of each side with four
shifts behind it has been read and checked (design note on the model and
logic bench cost). ``damtap.tables.Points`` holds these choices, and the logic
bench passes a cheaper set of its own (Logic bench and the closed loop
under cocotb, Logic bench).

Model bench
-----------

The ``model`` bench measures the tables, prints the fast-mode step in ps of
d16 over every band and temperature across the duty window (1/8 to 7/8 of
vdd), and runs the model in its operating band with the pump held in one
mode and the loop closed through the detector alone:

=====================================  ==================================================
Figure                                 Meaning
=====================================  ==================================================
model_step_largest_ps, _smallest_ps    fast-mode step over bands, temperatures and window
model_step_longer_settling_ns          10 ps step of T/2, four-cycle average within 1 ps
model_step_shorter_settling_ns         the same with the step of the other sign
model_step_*_bandwidth_mhz             1/(2π t63) of those steps
model_fast_ripple_pp_ps                fast-mode ripple at the ref edges
model_fine_leak_drift_*_ps_per_us      error drift in fine mode with no refresh
model_ramp_fast_worst_error_ps         fast mode held through an 80 °C ramp in 2 ms
model_seconds_per_million_cycles       model time of that ramp
model_table_seconds, _cpu_seconds      wall and CPU time of the tables
closed_loop_cpu_seconds                CPU time of the runs with dll_ctrl (below)
bench_seconds, bench_cpu_seconds       wall and CPU time of the whole bench
=====================================  ==================================================

CPU times count the bench's own process and every child it has waited for
(``resource.getrusage``, user and system), so they hold the ngspice and
simulator processes and stay comparable on a shared machine, where wall
time does not.

The lock time, drift and logic rows need dll_ctrl in the loop and are added
through ``run_with_controller`` in the bench.

Ramps with the least tuning room
--------------------------------

The drift rows hold for any 80 °C ramp in 2 ms from lock, anywhere in 1.8 to
2.1 GHz and -40 to 125 °C. Besides its ten fixed ramps (2.0 GHz at every
corner, 2.1 GHz at ss and 1.8 GHz at ff, five spans each), the bench runs
the heating and the cooling ramp that leave the line the least tuning room,
found on its own tables by ``damtap.ramps`` and ``closed_loop.least_room_ramps``.

The survey takes every reference on a 1 MHz grid and every 80 °C span that
starts on a 1 °C grid, ends included. For each it follows dll_ctrl at the
start temperature: the walk votes every band at the preset level, fast mode
parks where the detector-path delay less the flip skew equals T/2, a lock
point beyond the line's reach or outside the duty window takes a rail step,
and re-centring compares the share of up decisions with the centre window,
with the rules of the dll_ctrl document (one way only, never back across a
rail step, a rail that undoes re-centring returns and stays). The share of
up decisions at a lock point v is the balance of the step table,

.. math::

   y = \frac{a_{dn} v}{a_{up} (v_{dd} - v) + a_{dn} v}

In the band it locks in, the line must then follow the ramp to the end
temperature. The tuning room is how far T/2 lies inside the delay the band
reaches over the line table's vtune span (0.1 to 0.9 of vdd, beyond which the
model holds the line flat), as a share of T/2: for heating
(T/2 - D_min)/(T/2), with D_min the lowest delay of the band at the end
temperature, and for cooling (D(0.1 vdd) - T/2)/(T/2). A negative room is the
share by which the line falls short. Where the cubic fit of the line turns
back at the top of vtune, the loop runs on to the rail once it passes the
lowest point, so a heating ramp that runs out ends with the error of the
table's last point, somewhat more than the room says.

The tracker's y at the end of fast mode reads above the balance by 0.009 to
0.035 of full scale (every acquisition of the model bench at tt, ss and ff,
revision 8d750d9, dll_ctrl under cocotb), so a lock point near an edge of
the centre window can go either way. The survey therefore gives each case the least room over
every outcome with y from 0.005 below to 0.03 above its balance, and the
bench runs dll_ctrl's own acquisition (to lock, under cocotb on the model)
for the cases in order of that bound, 256 a kind in the first round and
twice as many in each further one, until the least room confirmed is no
larger than the bound of the next case. Each acquisition reads y at lock
(DUTY), and when its offset from the balance comes within 0.005 of the
margin's ends, the margin is widened to hold it and the survey is taken
again, so the bound follows what dll_ctrl does. The two confirmed cases are then
run as the other ramps are, and the drift figures take the worst over all
twelve. The bench prints both picks and the figures
``drift_heating_room_pct`` and ``drift_cooling_room_pct`` (confirmed) and
``drift_unlockable_starts`` (cases in which the survey finds no lock at all).
``benches/least_room_ramps.py`` runs the same on saved tables, with another
centre window written over the bus when given one.

At ss the heating pick (-40 to 40 °C at 1.815 GHz, band 7 from 0.345 of
vdd) ends 5.91 ps slow, and every other pick at tt, ss and ff stays within
1.2 ps (model bench, revision 8d750d9). The design note on the ramps with the
least tuning room gives every pick with its room and figures, and what the
search costs.

Results
-------

Every figure below is model, on schematic tables with 0.15 fF of wire on
every net, at 2.0 GHz. The tables come from one run of the model bench a
corner, with one ngspice process at a time. In these runs the step and
leakage tables came from the pump bench's own step and leakage decks at each
temperature, because the sweeps of ``damtap.pump`` were not in the project
yet. The tt and ss runs measured seven step points at every temperature, the
ff run three at the two other temperatures. The model figures were then run
again on the saved tables with the bench's model part as it is now (ripple at
the ref edges, and the hot drift settled in the band that locks at 125 °C).

======================================  ========  ========  ========
Figure (model bench)                    tt        ss        ff
======================================  ========  ========  ========
operating band                          6         2         7
line scaling error (ps)                 1.21      1.46      1.04
detector flip skew after a 0 (ps)       -0.09     0.22      -0.16
deser4 load margin (ps)                 17.2      22.5      13.5
div4 clk_logic after refx (ps)          22.4      29.6      17.6
preset time constant (ns)               13.5      17.9      9.8
largest step (ps)                       0.612     0.611     0.671
smallest step (ps)                      0.0003    0.00001   0.0006
settling, T/2 + 10 ps (ns)              13.4      11.5      17.8
settling, T/2 - 10 ps (ns)              21.0      18.7      7.9
bandwidth, T/2 + 10 ps (MHz)            17.9      21.6      12.8
bandwidth, T/2 - 10 ps (MHz)            12.4      13.7      32.4
fast-mode ripple (ps pp)                0.44      0.48      0.42
fine-mode drift, corner (ps/us)         -0.15     -1.72     0.01
fine-mode drift, 125 °C (ps/us)         -1.89     -1.72     -2.34
band locking at 125 °C                  4         2         5
fast mode through 80 °C, worst (ps)     4.35      0.33      0.49
model seconds a million cycles          17.8      17.5      17.6
table seconds (one core)                1296      1304      1412
======================================  ========  ========  ========

The ramp runs from the corner's temperature 80 °C toward the middle of the
range: 27 to 107 °C at tt, 125 to 45 °C at ss and -40 to 40 °C at ff. At tt
vtune reaches the rail near 90 °C, and the error then grows (see the design
note on tuning room for heating). The largest steps come at the low end of
vtune at 125 °C and the smallest at the high end, both outside the budget
of 0.08 to 0.35 ps (see the design note on the step range). The fine-mode
drift is the loop with every refresh withheld, so it is the drift that the
refresh rule must outrun.

The design note on the table sweep cuts gives the bench's CPU and wall time
at tt before and after its sweeps were thinned (1193 s of CPU before, 1184
and 1214 s in two runs after, model bench at tt on the shared machine at
different loads), and what the rest is spent on.

The design note on the model and logic bench cost gives the later cuts: a
model cycle in half the compute and with a third of the call overhead, the
held runs in one compiled loop, six detector runs in place of eight and a
9-cycle deser4 deck. Every figure of the model bench came out the same at
tt, ss and ff. Run side by side at tt at one load, the bench took 852 s of
CPU time against 978 s before, and a logic cycle under cocotb took 26.0 µs
of CPU time against 38.9 µs (Verilator, tables of the tt run).
