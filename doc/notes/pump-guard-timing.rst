Precharge guard drained the reservoir at turn-off
=================================================

The first stacked precharge switch drove its guard from the precharge
signal itself (``up_b`` on the gate of the guard NMOS, ``dnx`` on the guard
PMOS). At the end of the precharge the guard then turned on while the device
at the reservoir was still partly on, and the reservoir lost charge through
both to the far rail. The up step at ss fell from 1.126 to 1.105 mV at
vtune = 0.2 V, about 2 % (pump step sweep, ss, cint 1.0 pF, schematic).

Each guard is now driven through an and2 (up side) or or2 (down side) of the
precharge signal and a copy of it delayed by two inverters. The guard turns
off with the opening edge of the precharge, so it takes no time from the
pulse, and turns on two inverter delays after the closing edge, when both
series devices are off.

A first reading of the precharge level also misled us. It was taken at the
10 % point of ``upx``, but ``upx_b`` comes one gate earlier and its PMOS half
had already started the share, so cup read 100 to 136 mV short of vdd at
ss. Read before either half opens, cup sits 5.6 mV above vdd and cdn 23 mV
below vss, pushed past the rails by the gate edges (pump step sweep, ss,
vtune 0.2 and 0.4 V).
