Corner crossings
================

The sign-off corners pair slow devices with the hot end and low supply, and
fast devices with the cold end and high supply, with the passives spread the
same way as the devices. The specification's ranges also allow the pairings
in between, so each block's shortest bench is run once more, outside CI, at
four crossings:

================== ======== ======== ========== ============================
Crossing           Models   Supply   Temp.      cap_scale and res_scale
================== ======== ======== ========== ============================
ss_cold            ss       0.665 V  -40 °C     1.15, as at ss
ff_hot             ff       0.665 V  125 °C     0.85, as at ff
ss_low_passives    ss       0.665 V  125 °C     0.85, against the devices
ff_high_passives   ff       0.735 V  -40 °C     1.15, against the devices
================== ======== ======== ========== ============================

``make crossings`` writes the configuration ``build/variants/damtap_crossings.toml``
with ``benches/variants.py``, which takes the benches and rows from
``signoff/damtap.toml`` and makes the crossings from its locked tt, ss and ff
corners, and then runs ``signoff run`` on it whole. Rows that name their own
corners are left out, since none of them applies at a crossing. Every net
carries 0.15 fF of wire, and every figure below is schematic.

================================== ===================== ===============================================
Block                              Bench                 Rows
================================== ===================== ===============================================
line, elements and tap buffers     line                  ref_range_low, ref_range_high, band_overlap
refbuf, bbpd and the monitor's     skew                  monitor_skew
clocks
pulse_gen and pump                 refresh               refresh_delay
div4 and deser4                    digital               div4_crossing, deser4_crossing (own rows of
                                                         the crossings configuration)
monitor                            monitor               not run, see below
================================== ===================== ===============================================

The digital bench (``benches/digital.py``) is not a bench of the sign-off
run. It runs div4 and deser4 on transistors at the 2.0 GHz reference and
fits the settling run's stand-ins to them, as the loop bench does, and it
also runs the detector's decision sign and offset and a short monitor deck.
Its rows ask that div4 divides by four with its slot in place (``div4_ok``)
and that every deser4 word matches the bits shifted in on both clock phases
(``deser4_ok``). The bench exits 0 when a check fails, so its detector sign
(``bbpd_sign_ok``) and monitor deck (``monitor_ok``) are rows too since
revision e01ef84. In the run below they were printed and not judged, and
read 1 at all four crossings.

Results
-------

The run was ``make crossings`` on revision 088e4be, 896 s of wall time at
``-j 2`` on three cores shared with other work. The line bench at ss_cold
failed there, and was mended and run again on revision 3322a5c (below). The
figures at tt, ss and ff are those of the CI run of revision 2f8cd53.

=================== ========= ========= ========== ========== ========= ========= =========
Run                 Lowest    Highest   Least      Monitor    Refresh   div4      deser4
                    reference reference band       window     grant,    divides,  words
                    (GHz)     (GHz)     overlap    skew (ps)  one       slot      match
                                        (%)                   precharge placed
=================== ========= ========= ========== ========== ========= ========= =========
Limit               ≤ 1.8     ≥ 2.1     ≥ 10       ≤ 0.3      1         1         1
tt                  1.466     3.449     87.8       0.000      1
ss                  1.196     2.550     88.1       0.000      1
ff                  1.684     4.551     87.8       0.000      1
ss_cold             1.502     3.216     87.5       0.000      1         1         1
ff_hot              1.305     3.294     88.4       0.000      1         1         1
ss_low_passives     1.196     2.549     88.1       0.000      1         1         1
ff_high_passives    1.684     4.551     87.8       0.000      1         1         1
=================== ========= ========= ========== ========== ========= ========= =========

Every row is met at all four crossings. div4 and deser4 have no row in the
sign-off run, and the loop bench measures them at tt, ss and ff for its
stand-ins.

The line's reach follows the devices. Cold slow devices are faster than
hot ones, so ss_cold starts at 1.502 GHz against 1.196 GHz at ss, and hot
fast devices at low supply start at 1.305 GHz against 1.684 GHz at ff. The
line has no ideal passive of its own (the wire is not scaled), so
ss_low_passives and ff_high_passives read as ss and ff to within 0.001 GHz. Of the blocks run
here, only the pump scales its capacitors and resistors, and its refresh row
holds with them swapped.

Further figures of the same run:

====================================== ========= ========== ============= =============
Figure                                 ss_cold   ff_hot     ss_low\_      ff_high\_
                                                            passives      passives
====================================== ========= ========== ============= =============
Refresh: latest grant with one         310       310        380           310
precharge (ps after clk_logic)
Refresh: delays with two precharges    1         1          0             2
(all beyond 250 ps)
clk_logic after its tap (ps)           24.4      19.2       30.8          11.9
Detector aperture offset (ps)          -0.82     +0.20      +0.21         -0.29
Monitor deck, lol_hit per logic cycle  0 1 0 1   0 1 0 1    0 1 0 1       0 1 0 1
deser4 load margin (ps)                19.6      16.9       22.5          13.5
div4 clk_logic delay (ps)              26.0      22.1       29.6          17.6
Line: least tuning range (%)           35.1      40.1       34.6          41.8
====================================== ========= ========== ============= =============

Line bench at slow and cold
---------------------------

At ss_cold the line bench stopped: its band table run lost its time step at
the switch from band 1 to band 2, although it already used the 1.5 ps step
of every run below 0 °C. The same deck ran at 0.75 ps, and the line runs now
step down to 0.75 ps after a lost step (design note on the line run at slow
and cold). The line bench at ss_cold was then run again alone (``signoff
sim`` on the crossings configuration, revision 3322a5c) and met its three
rows, as the table shows. That case is kept as three rows of the project's
configuration: at the ss corner the line bench also runs the ss models at
-40 °C (rows ``ref_range_low_cold``, ``ref_range_high_cold`` and
``band_overlap_cold``). The line bench at ss on revision e712156 (``signoff
sim`` on the sign-off configuration) met all six of its rows there, with the
crossing's figures as above, in 501 s of one core against 5 to 7 minutes
before, because the cold table first loses its time step at 1.5 ps.

What was not run
----------------

The monitor's own bench (``monitor_floor`` and ``monitor_ceiling``) is not in
the sign-off configuration yet, so the monitor was not run at the crossings
beyond the short deck of the digital bench, which checks only that errors of
25 ps trip and errors of 5 ps do not. When its bench lands, ``make
crossings`` takes it up by name. The whole loop (settling run, cycles run,
model) was not run at the crossings. The pump's step and leakage tables and
the model's tables were run at the fast-hot crossing before (the review
runs), and the skew bench runs the slow-cold and fast-hot crossings in CI.
