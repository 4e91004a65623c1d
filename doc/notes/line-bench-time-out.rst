Line bench time-out at ss
=========================

The line bench at ss also runs the slow-cold crossing, about 500 s of one
core on its own. In a CI run its ngspice runs share 8 cores with twenty or
more others, and it took 29 minutes in the CI run of revision c237247. In
the CI runs of revisions 3c97264 and 47c3fa7, each with other runs on the
machine, it passed its 30-minute time-out, so the line rows had no figure
and the run failed. The time-out was set from the bench's time on an idle
machine. It is now 90 minutes, three times its time in a CI run, as the
other benches' time-outs are set. The bench itself is unchanged.
