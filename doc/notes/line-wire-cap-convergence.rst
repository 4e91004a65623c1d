Line runs stopped on nets without a capacitor
=============================================

The first element runs stopped with "timestep too small" (trouble with the
driver net ``m1``), at a different time in each run and sometimes before the
first edge. Those driver nets carried only BSIM-CMG device charge, and a
band load node that an off switch left floating made it worse. With the
wire capacitor on every net, as the wire-load rule asks, and no floating
node left in the element, the same run (tt, band 0, vtune 0.1 of vdd)
finished. Every net of the line, its buffers and the bench now carries its
``{wire_cap}`` and every element node has a driven DC path.
