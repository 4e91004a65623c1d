Co-simulated logic in a checkout path with capitals
===================================================

A CI run of revision f11926a in a fresh clone under a ``mktemp`` folder
(``/tmp/tmp.iWUbL85SCv``) hung in the loop bench at tt. The ripple run's
ngspice sat idle on a lock for over an hour with no CPU time, after its log
said ``/tmp/tmp.iwubl85scv/damtap/build/rtl/dll_ctrl_cosim.vvp: Unable to
open input file``. ``make rtl`` used to write the absolute path of the
compiled dll_ctrl into a ``.param`` for ``spice/dll_ctrl_cosim.sp``, and
ngspice lowercases the file name that d_cosim hands to vvp. Every earlier CI
run had been cloned into a path without capitals. A quoted path written
straight into the ``.model`` line, inside or outside the subcircuit, is
lowercased too. On a short deck the same fault either hung or ran to the end
with the logic outputs held at zero.

The model now opens ``dll_ctrl_cosim.vvp`` by name from the run folder, and
``damtap.spice.run`` links ``build/rtl/dll_ctrl_cosim.vvp`` into every run
folder before it starts ngspice. If that file is missing and the deck uses
d_cosim, the run fails before ngspice starts. A log line from vvp that it
cannot open its file also fails the run. The co-simulation tests now read
the compiled logic from a folder with capitals. With the old ``.param`` in
a copy of the tree under ``/tmp/Case_Clone``, the co-simulation sequence
test failed. With the change, ``tests/test_rtl.py`` and
``tests/test_spice.py`` passed there.
