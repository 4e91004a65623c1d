A 10 ps step at the top of the centre window cannot settle
==========================================================

The model bench at tt holds fast mode in the operating band (band 6 at
2.0 GHz) and settles the loop at the two ends of the centre window, 77/256
and 179/256 of vdd, before it steps T/2 by 10 ps each way. Three of the four
steps settle (t63 of 5.5 to 15.4 ns). The step that shortens T/2 by 10 ps
from 0.49 V never does: the error stays at +8.97 ps to the end of the run
(model, tables from the model bench at tt).

Band 6 gives d16 of 233.39 ps at 0.49 V and 232.42 ps at 0.63 V, the top of
the table's window, so from the top of the centre window the line can get
only about 1 ps faster. A step of 10 ps needs a lighter band, which the held
fast mode does not allow, and vtune rails. The figure ``model_bandwidth_mhz``
is therefore taken over the steps that settle, and
``model_steps_unsettled`` counts the others. The cause is the flat top of the
tuning curves, the same one that limits heating in lock, so a step of this
size at 0.7 of vdd will stay unsettled until the line tunes more evenly or
the centre window is moved down.
