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
monitor                            monitor               monitor_floor, monitor_ceiling,
                                                         monitor_fixed_agree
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

The run was ``make crossings`` on revision bd45efa with four benches at
once (``VARIANT_JOBS=4``), on 8 cores shared with the doubled-wire run of
the same revision and the end of its CI run, and its sign-off rows took
5552 s. It ended SIGNOFF FAIL on the monitor rows below. Its monitor benches were held for 17 minutes, to leave
the cores to the doubled-wire run's loop bench, which changes their wall
time and nothing else. The figures at tt, ss and ff are those of the CI run
of revision bd45efa. The line, skew, refresh and digital benches gave the
figures of the earlier runs of revisions 088e4be and 3322a5c to within
0.001 GHz and 0.1 ps.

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
ss_low_passives     1.196     2.550     88.1       0.000      1         1         1
ff_high_passives    1.684     4.551     87.8       0.000      1         1         1
=================== ========= ========= ========== ========== ========= ========= =========

The monitor bench runs as in the sign-off run: short holds at 1.8 and 2.1
GHz on the deck without mismatch, the first ten seeds of the line mismatch
bench and the kept draw, and the two fixed-error runs on the worst cases.

=================== ========== ========== ==================================
Run                 Floor (ps) Ceiling    Fixed-error runs agree with the
                                (ps)       trips read from the holds
=================== ========== ========== ==================================
Limit               ≥ 10       ≤ 22       1
tt                  11.61      21.78      1
ss                  10.37      22.82      1
ff                  11.70      21.41      1
ss_cold             11.50      21.86      1
ff_hot              10.92      22.09      0
ss_low_passives     10.37      22.82      1
ff_high_passives    11.71      21.38      1
=================== ========== ========== ==================================

The floor holds at every crossing. The ceiling misses at ss_low_passives
with the figure of ss to the last digit, and at ff_hot by 0.09 ps, on the kept draw's slow side at 1.8 GHz. At ff_hot the
fixed-error run on that draw also disagrees with its own prediction: held
at +21.87 ps, 0.22 ps short of the trip that the holds predict, lol_hit read
1 in all three collections. So at the hot end the short holds place that
trip at least 0.2 ps late, and the real monitor of that draw trips inside
the ceiling. The cause of the difference between the holds and the fixed
run at 125 °C with fast devices at low supply has not been traced, and it
stands in ``signoff/pending`` under ``corner-crossings`` (design note on the
monitor at the fast-hot crossing).

Every other row is met at all four crossings. div4 and deser4 have no row in the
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

The whole loop (settling run, cycles run, model) was not run at the
crossings. The pump's step and leakage tables and the model's tables were
run at the fast-hot crossing before (the review runs), and the skew bench
runs the slow-cold and fast-hot crossings in CI.
