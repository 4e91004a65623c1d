Balance probes on two time steps at -40 °C
==========================================

The cycles bench at ff took six balance probes where tt and ss took four
(CI run of revision 99a554a, cycles bench, ff, schematic). Three of the six
lost their time step at the 2 ps limit and ran again at 1 ps, so the search
read its errors on two time steps. At 1 ps a probe reads about 0.3 ps more
negative than at 2 ps at the same vtune: 243.60 mV read -0.986 ps at 1 ps
where 243.12 mV read -0.562 ps at 2 ps, and 0.48 mV of the deck's gain of
about 0.21 ps/mV accounts for only 0.1 ps of that. The probes then landed up
to 0.3 ps off their aim, the bracket took two more probes to close, and it
was read on the 2 ps map while the ten cycles run at 1 ps. The failed tries
also cost CPU time of their own.

Every probe at a corner below 0 °C now runs at the ten cycles' 1 ps limit
from the start. The search then reads one map, the same as the ten cycles',
and no probe runs twice. The first run after the change (cycles bench, ff,
schematic) closed the bracket in two probes, 0.379 ps wide, and started the
ten cycles 1.215 ps slow of balance against 0.861 ps in the CI run, nearer
the 1.5 ps that the bench aims for.
