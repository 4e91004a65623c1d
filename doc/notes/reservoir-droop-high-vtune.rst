Refreshed cup droop above the centre window at ss
==================================================

The pump bench's leakage deck precharges cup and discharges cdn once and then
holds every switch off, and reads how fast each reservoir leaks in the quiet
reference periods that follow. We ran the pump bench of revision dc790a8 at ss
(0.665 V, 125 °C, passives +15 %) with the 1.4 fF cup and 3.1 fF cdn on the
1.35 pF cint (schematic, 0.15 fF of wire on every net):

=====================================  ==========  ==========
Loss in one reference cycle (%)        0.1 V       0.6 V
=====================================  ==========  ==========
refreshed cup                          2.03        15.66
refreshed cdn                          2.42        0.55
=====================================  ==========  ==========

At vtune = 0.6 V, 0.90 of vdd, a refreshed cup loses 15.7 % of the charge
that its share can deliver before the share comes, against the 10 %
allowance of the leakage budget. The 2 fF cup lost 11.7 % there. The
leakage current out of cup hardly changes with the reservoir, so the loss
grows about as the reservoir shrinks (2/1.4 = 1.43, seen 1.34). The
deliverable charge is small there because vdd - vtune is only 65 mV.

The lock point is held at 0.25 to 0.35 of vdd by the centre window, and just
below it the same bench reads 2.0 % at 0.1 V, and the pump tables' leakage
sweep up to 0.6 of vdd gave at most 3.5 % at ss with the 2 fF cup. A loop
that sits at 0.9 of vdd, for example with the walk off and a reference that
puts the lock point there, gets up refreshes about 16 % short. Nothing was
changed: the case lies outside the window that re-centring keeps, and a fix
would need a smaller leakage path out of cup at the top of vtune (the up
precharge switch's guard, or a larger cup, against the step balance that set
1.4 fF).
