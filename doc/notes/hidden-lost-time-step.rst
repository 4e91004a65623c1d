Lost time step hidden behind another message
============================================

At ff (-40 °C) a balance probe of the cycles bench lost its time step at a
2 ps limit (CI run of the cycles bench, ff, fourth probe). The runner retries
such a run with half the step, but it named only the first fatal message in
the log, "singular matrix", which ngspice prints just before "Timestep too
small". The retry did not fire, and the bench failed.

The runner now names every fatal message it finds in the log, so the retry
sees the lost time step. The ff cycles run then completed (CI run: every
pump event of the decided sign, static error -0.13 ps).
