The monitor's clock skew
========================

The monitor's window flip-flops must sample where the detector does, or its
trips move. refbuf's ref output carried two tap buffers, as a line tap does.
ref_ra clocked the detector's xa alone. ref_rm clocked both window
flip-flops (xearly on cn15, xlate on cd17n) and the local inverter of the
sticky logic, three gates against one, so the window sampled late.

The skew bench (``benches/skew.py``) runs refbuf with the first two line
elements and their tap loads, bbpd and the monitor, at band 4 and vtune 0.30
of vdd, 2.0 GHz. Every flip-flop's data pin is driven the same way (a source,
an inverter and a control tap buffer), and for each flip-flop the bench
bisects the data-pin time at which its decision on the second reference edge
flips, all three in the same runs, to 0.05 ps. The skew is a window
flip-flop's instant less the detector's. The bench runs the slow-cold
crossing at ss and the fast-hot crossing at low supply at ff as extra points.
At tt the band moved the skew by 0.02 ps at most (2.900, 2.887 and 2.906 ps
at bands 0, 4 and 7), so one band serves every point.

Before the change (revision 6ef8824, schematic):

=====================  =============  ==============
Point                  Skew (ps)      Clock pins (ps)
=====================  =============  ==============
tt                     +2.887         +2.012
ss                     +3.912         +2.631
ss, -40 C, 0.665 V     +3.185         +2.029
ff                     +2.268         +1.643
ff, 125 C, 0.665 V     +3.012         +2.169
=====================  =============  ==============

The loaded clock edge is also slower, so the decision moved 0.6 to 1.3 ps more
than the clock-pin crossing. A skew s moves the trips by about 16s/15 and
16s/17 toward the ceiling, which left errors just under the ceiling untripped
at ss and 1.8 GHz. The model did not show it, because its monitor offset was
a copy of the detector's.

Fix
---

Each flip-flop that samples at ref now has a tap buffer of its own on ref,
driving its clock pin and nothing else: ref_ra (xa), ref_re (xearly) and
ref_rl (xlate). refx carries three tap buffers as well: refx_rb (xb), refx_rs
and a dummy with one inverter. refx_rs falls as ref rises, so the monitor's
sticky logic is clocked through one inverter on it. The change was read
before it was built (design review, M1 to M6).

After the change the three clock paths are copies on one net, and the
skew bench reads 0.000 ps at tt, ss and ff and at both crossings (revision
42ff1e8, schematic): each window flip-flop flips in the same bisection step
as the detector, so they lie less than 0.03 ps apart. The bench loads the
detector's output as the top deck does (pulse_gen's inverter and deser4's
first flip-flop), so the one difference left between the three is what
their outputs drive.

What else moved
---------------

ref and refx now carry one tap-buffer input more than a line tap, so element
1 sees a slightly slower edge, and ref_ra lags ref more than cn16 lags n16.
The line input bench (``benches/refbuf_line.py``, run outside CI through the
corner's header and cells, schematic) at each corner's cycles-run band and
vtune (tt band 4 at 0.221 V, ss band 2 at 0.332 V, ff band
5 at 0.158 V) gave:

=======================================  ==============  ==============  ==============
Element 1, element 2 less the rest (ps)  tt              ss              ff
=======================================  ==============  ==============  ==============
two tap buffers, 12:16 (before)          +0.024, -0.016  +0.131, -0.084  -0.280, +0.177
three tap buffers, 12:16                 +0.172, +0.068  +0.342, +0.088  -0.119, +0.203
three tap buffers, 12:18                 +0.098, +0.114  +0.270, +0.136  -0.196, +0.250
three tap buffers, 12:20                 not run         +0.203, +0.180  -0.252, +0.284
=======================================  ==============  ==============  ==============

With 12:16 element 1 read 0.342 ps at ss, over the 0.3 ps that the line
input design allows. The refbuf chain's output inverters are now 12:18,
which gives the smallest worst case of the three sizes.

ref's slower edge also makes ref_ra lag ref by more than cn16 lags n16. The
difference was -0.003, +0.006 and -0.011 ps at tt, ss and ff before, and is
+0.081, +0.175 and +0.056 ps with the change, which moves the static error
by about as much. That stays inside the 0.5 ps that aperture and replica
residual may take, and a matching load on n16 and p16 would disturb the
spacing at elements 16 and 17, so it is accepted. The 12:20 and scratch
three-buffer runs used copies of refbuf that differ from the committed one
only in those devices. The cycles bench with the change (revision 42ff1e8)
reads:

=======================================  ========  ========  ========
Figure                                   tt        ss        ff
=======================================  ========  ========  ========
worst spacing against T/32 (ps)          0.081     0.13      0.224
static error (ps)                        -0.061    +0.187    -0.084
correction_ok                            1         1         1
=======================================  ========  ========  ========

In the CI run of revision c3a10d3, before the change, the same figures were
0.39, 0.08 and 0.39 ps and -0.14, +0.05 and -0.27 ps. The static error at
ss moved by +0.14 ps, close to the +0.175 ps of the replica.

The model's monitor offsets now come from the same skew deck: at the corner
and at -40, 27 and 125 °C the tables bisect the three flip-flops to 0.1 ps
and add each window flip-flop's skew to the detector's flip skew after a 1
(xearly, which reads 1 in lock) or after a 0 (xlate).
