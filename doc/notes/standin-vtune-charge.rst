Stand-in vtune load in ngspice
==============================

The first stand-in vtune load was a behavioural current source,
``i = ddt(q(v))``, with the fitted charge. Alone on a node behind a resistor
it blew up in the first time step (values near 1e200), so the load is now
a charge-form capacitor, ``c... vtune vss q='...'``, which in the same test
drew the expected current.

In the settling run at tt this load showed a second effect. With ``uic`` the
capacitor starts empty, so in the first time step it takes its charge from
cint, and vtune fell from its initial 145.3 mV to 132.0 mV before anything
else happened (10-cycle trial of the settling run, band 4). The settling run
and the stand-in step check now raise the initial vtune by the load's
charge over cint, which lands within about 1 mV of the intended start. The
transistor line has its own start-up kick of the opposite sign (see the note
on the start-up kick on vtune), so the step check starts the stand-in at the
vtune where the transistor run's shares began.
