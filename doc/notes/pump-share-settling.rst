Pump share switches too small at the slow corner
=================================================

The first cut of the pump used 4+4-fin transmission gates for upx and dn.
The pump bench at ss (0.665 V, 125 °C, caps x1.15) measured a share time
constant of up to 8.8 ps (dn share at vtune = 0.6 V). The share gate is fully
on for only about 44 ps of the 62.5 ps pulse, because the pulse generator's
gates round the pulse and the gate starts to close before its 50 % point, so
that was 5.0 time constants, right at the limit.

On resistance sets it. A 2+2-fin gate is 4 to 7 kOhm at ss over the vtune
range, highest just above mid-supply where both halves are weak, and the
reservoir with its wire and junction load is near 2.6 fF.

The gates are now 6+6 fins. The same bench gives at most 6.1 ps and at least
7.3 time constants at ss (pump bench, ss). The larger gates add junction
capacitance to the reservoirs, which raises the step by about 3 % at mid
vtune, and the extra leakage is small against the budget.

While looking at this we also found that a settled fraction read at the end
of the pulse is not usable. The gate edges couple a few millivolts into the
2 fF reservoir, so the residual even changed sign (more than 100 % settled at
tt). The bench now fits the time constant between the 1/e and 1/e**3 points
of the decay and reports the number of time constants in the fully-on window.
