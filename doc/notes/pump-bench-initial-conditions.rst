Pump bench operating point failures
===================================

Three setups of the pump benches failed before any transient ran.

With ``.ic`` on vtune and on both reservoirs at the same voltage, ngspice
reported a singular matrix at the internal drain node of the upx share device
and gmin stepping failed (pulse generator bench, tt). The off transmission gate
then has both terminals forced to the same voltage with no current through it.
The benches now set only vtune by ``.ic`` and bring the reservoirs to their
starting state with real precharge pulses. The leakage bench, for example,
fires one dnx and one up precharge with the share windows held shut before it
measures the drift.

Tightening the tolerance to ``reltol=1e-4`` made the operating point of the
reference buffer fail at ff (-40 °C), with "timestep too small" at the input
node. The default tolerance is used everywhere. The vtune steps are read from
a 0.9 pF node, and the charge step at ss agreed to the printed resolution
(0.01 uV) between ``reltol=1e-3`` and ``reltol=1e-4``, so nothing is lost.

At ff the operating point of the pulse generator with the pump failed even at
the default tolerance, with every node voltage NaN after gmin and source
stepping (pump bench, ff). The pump alone and the gates alone converge. We did
not find the device that diverges. The decks with the pulse generator now run
with ``uic`` from vtune alone. The gates settle in the first tens of
picoseconds, a glitch there can share a reservoir that starts at 0 V and move
vtune by about a millivolt, and every figure is taken from the second
reference period on, relative to vtune just before its event. Pulses that
begin before the first reference edge are ignored.
