Heating in lock runs out of tuning room
=======================================

The model bench ramps the temperature by 80 °C in 2 ms after lock, with
dll_ctrl under cocotb at its reset values (model, tables from the model
bench at each corner). Cooling ramps hold the error within ±0.7 ps at every
corner. Heating ramps do not:

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Corner
     - Worst heating ramps
     - Counts over all ramps
   * - tt
     - +12.50 ps from 2.5 to 82.5 °C (band 7), +9.28 ps from 45 to 125 °C
       (band 6)
     - no band change, no loss of lock (5 ramps)
   * - ss
     - +31.2 ps from -40 to 40 °C at 2.0 GHz (band 7), +28.7 ps at 2.1 GHz
       (band 6)
     - no band change, 5 losses of lock (10 ramps, two of which started
       without lock)
   * - ff
     - +4.75 ps from 45 to 125 °C at 2.0 GHz (band 7, vtune from 0.394 to
       0.728 V)
     - no band change, no loss of lock (10 ramps)

Heating slows the line, and in lock the loop answers by raising vtune. The
tuning curves flatten toward the top of vtune (band 6 at tt gives 248.4,
233.4 and 232.4 ps at 0.35, 0.49 and 0.63 V), so vtune reaches the rail and
the error grows with the temperature. From frz on the band is held, and a
loss of lock reruns fast mode in the same band, so the loop has no way back
within the ramp. At ff the loop locks in band 7 with vtune near 0.4 V and
keeps the error just under 5 ps, with vtune at the rail by the end.

Nothing is changed here. The lock point has to leave room for the heating
drift above it: a centre window set lower in vtune, varactors that tune
more evenly, or both. The drift rows stay open, and the model bench shows
whether a change holds.
