Model tables missing their pump sweeps in the loop bench
========================================================

The loop bench measures the model's tables itself with
``damtap.tables.measure`` at the corner's own temperature. A trial at tt
ran the line table, the detector bisection, deser4 and div4, and then
stopped in the pump job with "module 'damtap.pump' has no attribute
'step_sweep'", after about five minutes of two workers.

``damtap.tables.pump_tables`` calls ``damtap.pump.step_sweep`` and
``damtap.pump.leakage_sweep`` with a ``temperature`` keyword. Those sweeps
are not in this tree yet. The pump's development version of them takes the
temperature as ``temp``, so the call and the sweeps must be made to agree
before the model bench or the loop bench can measure the tables.

The loop bench now looks for both sweeps before it starts the table jobs.
When they are missing it says so on its error output and does not run the
model, so ``settling_mismatch_pct`` has no value and its row fails, while
the acquisition and step figures keep theirs. Any other failure of the
table jobs still makes the bench exit non-zero.
To see the model beside the transistor steps anyway, one trial ran the
table jobs with the pump's sweeps loaded from that other version and run
on this tree's pump (cint 0.9 pF). That figure comes from a trial, not from
the bench, and is reported as such.
