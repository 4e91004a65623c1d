Line run lost its time step at slow and cold
============================================

At the slow-cold crossing (ss models, -40 °C, 0.665 V, passives +15 %) the
line bench failed: its band table run stopped with "timestep too small" at
3.119 ns, at the end of the switch from band 1 to band 2, with trouble at the
source branch (``make crossings``, revision 088e4be, schematic). That run
already used the 1.5 ps step that every line run below 0 °C takes, and the
runner retried a lost step only when it came from the 3 ps step.

The same deck with a 0.75 ps step ran to its end in 5.5 minutes of one core.
A line run that loses its time step is now repeated at each smaller step,
1.5 ps and then 0.75 ps, so runs that succeed at 3 ps or 1.5 ps do not change.
The rerun of the line bench at the crossing is in the crossings document.
