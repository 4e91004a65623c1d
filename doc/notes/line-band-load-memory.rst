Band loads through an NMOS pass switch had a memory
===================================================

The first band load was an NMOS switch from the output to a capacitor, with
a PMOS keeper holding the capacitor at vdd while the bit was low. The
switch passes a high level only up to about vdd minus a threshold and then
creeps on in subthreshold, so the charge left on the capacitor depends on
how long ago the last rising edge was. In the line bench at tt, band 3, the
first edge after rest crossed each element 0.3 to 0.5 ps slower than the
edges that followed at the same vtune. The delay of a line in a DLL must
not depend on its history, so the switch was dropped.

Each band bit now drives, through an inverter inside the element, the
channel side of binary-weighted NMOS varactors whose gates sit on the
outputs. A set bit puts their channel at 0 V, where they load the output
like the vtune varactor at its low end. A clear bit puts it at vdd, where
they add only their overlap capacitance. Every node is driven, so the delay
has no memory, and the inverter outputs are static.
