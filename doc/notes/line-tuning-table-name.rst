Line bench stopped on the tuning table's wire load
==================================================

The CI run of revision 3c97264 lost every line figure at tt, ss and ff. The
line bench measured its tables and then stopped with a NameError when it
wrote the tuning table (``line_tuning.csv``) for the datasheet.

Cause
-----

The tuning table was written on one branch, which took the wire load from a
``wire_cap()`` of the line module, and the wire load moved to
``spice.wire_cap()`` on another branch, which removed the old function. Both
merged cleanly, and the one test of the writer passed the wire load in
itself, so no test called the lookup.

Fix
---

The writer calls ``spice.wire_cap()`` (revision 2ad0ee9), and a test now
writes the table without a wire load, at the default and at 0.30 fF. The
line bench then ran at tt, ss and ff alone (``signoff sim``) and gave the
figures of the README.
