Leakage operating point did not converge
========================================

The leakage sweep was first written as an operating point with vtune and
both reservoirs held by sources, followed by a 1 MHz AC run for the
capacitances. At ff (-40 °C) the operating point failed, with every node of
the pulse generator and the line NaN after gmin and source stepping, and a
singular matrix at the internal node of a band varactor. It failed the
same way without the line, and with ``rshunt=1e12``.

The sweep now runs a short transient from an all-zero state with ``uic``,
as the line bench does. The supply and every source ramp up in 100 ps,
vtune and the reservoirs are held by PWL sources, and each reservoir state
is held for 400 ps with the current read over the last 90 ps of the hold.
The capacitances come from 10 mV ramps at the end of the same run. One point
takes about 25 s of one core with the line and 6 s without it.

A floating node that settles slowly would be read wrong by such a short run.
The only one near vtune is the middle of the preset divider, which floats
up to about 0.61 V while preset is low (operating point of the pump alone,
ff at 125 °C and 0.665 V). Started from 0 V it had not got there by the end
of the run, and the vtune current read up to 0.3 nA lower than with the
node started at vdd. The run therefore starts it at vdd. Starting it at
vdd/2 instead moved the current by under 0.04 nA (leakage sweep, ff at
125 °C and 0.665 V, schematic).
