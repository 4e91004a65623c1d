Progress of the settling run
============================

``make settle`` printed nothing for the 20 minutes or more that the settling
run took, because ``signoff sim`` shows nothing of a command bench's output
while it runs (its lines go to ``command.log``), and ngspice keeps the waves
in memory until ``wrdata`` writes them after the run. The target now runs the
loop bench with ``--acquisition`` (``benches/settle.toml``), which leaves out
the step runs, step checks and model tables, and the bench writes a progress
line every 2 ns of simulated time (four reference cycles) to ``progress.txt``
in its folder, which the target follows with ``tail -F`` while ``signoff
sim`` runs.
These lines come from the ``make settle`` run described below::

    40.0 of 72.0 ns  phase error   -0.08 ps  band 4  FAST    vtune 222.1 mV
    42.0 of 72.0 ns  phase error   -0.19 ps  band 4  FAST    vtune 221.4 mV
    44.0 of 72.0 ns  phase error   +0.01 ps  band 4  FINE    vtune 220.6 mV
    46.0 of 72.0 ns  phase error   -0.02 ps  band 4  FINE    vtune 220.6 mV
    48.0 of 72.0 ns  phase error   -0.02 ps  band 4  LOCK    vtune 220.6 mV

The time counts from the start of the run, while the bench's figures count
from the reset release at 1 ns, so ``frz`` at 42.92 ns and lock at 46.92 ns
show as FINE at 44 ns and LOCK at 48 ns.

How the running simulation is read
----------------------------------

In batch mode ngspice writes its ``-r`` raw file as it runs only when the
deck has no ``.control`` block. With one, the waves stay in memory and the raw
file is written at the end. We measured this on a small RC deck: the raw file
grew by some 10 MB every 2 s of a 9 s run without ``.control``, and appeared
only after the run with it. So in acquisition mode the bench swaps the
settling deck's ``.control`` block (``run``, ``rusage``, ``wrdata``) for a
``.save`` of dll_ctrl's state code (``xctrl.state2`` to ``xctrl.state0``)
and runs it with ``-r waves.raw`` (``damtap.progress.streamed_deck``). The
deck is otherwise the one the sign-off run uses, with the same
``.tran`` line, options and saves.

A thread of the bench (``damtap.progress.Follower``) reads what has been
added to the binary raw file once a second, keeps only whole records, and
hands them to ``damtap.progress.Tracker``. The tracker finds the rising
crossings of ``ref`` and ``n16`` at vdd/2 and, for each report time, gives the
error of the last ``n16`` edge at least half a period earlier against its
nearest ``ref`` edge, which is the rule of ``damtap.loop.phase_errors``. The
band and the state are read at the last sample before the report time where
every bit lies below a quarter or above three quarters of vdd, so never on an
edge. State codes are named as in the dll_ctrl document (PRESET, FAST, FINE,
LOCK, WALK, ERROR, IDLE). A code with no state, a missing vector, a garbled
header, time that does not rise or a non-finite sample stops the thread with
a line ``progress stopped: ...`` in the progress file, and the bench then
fails. When a run loses its time step and starts again with a smaller one,
the follower deletes the old raw file first, so old waves are never read as
new.

After the run the bench reads its figures from the raw file. ``wrdata``
writes nine significant digits, and the raw file holds whole doubles, so the
bench rounds every column to nine digits (``damtap.progress.as_wrdata``)
before it measures anything. Without that the figures could move: in the
comparison below, a sample of ``pump_en``'s 10 ps ramp lay at 0.35 V, and
``pump_en`` first read above vdd/2 one time step (2 ps) later from the text
file than from the doubles.

What it costs
-------------

Both decks were run by hand for 40 reference cycles from the set-up of one
acquisition-mode run at tt (revision 48d4bd6, schematic blocks around the
fitted stand-ins), one after the other under nice 4 on the shared machine at
a load of about 10:

.. list-table::
   :header-rows: 1

   * - Deck
     - Wall (s)
     - User (s)
     - Time points
   * - Sign-off run's, ``.control`` with ``wrdata``
     - 305.6
     - 289.1
     - 10849
   * - Streamed, ``-r waves.raw``
     - 295.1
     - 273.5
     - 10849

The time points are the same, every column rounded to nine digits equals the
text file's, and the phase errors of both are equal. The streamed deck was
about 5 % faster in user time, since it keeps no waves in memory and writes
no text, though the load may have moved by as much during the two runs.
Rounding the 40 cycles' columns took 0.4 s.

``make settle`` from a fresh clone of revision fef2a41 with an empty HOME
took 1153 s at nice 4 on the shared machine at a load of 8 to 10: 200 s of
preparation and 913 s of settling run (6.3 s a reference cycle, against 9.2 s
in the CI run of revision c3a10d3, where the step runs and model tables ran
beside it). The follower used 0.53 s of CPU over the run and wrote 36
progress lines, and the raw file of 144 cycles came to 7.2 MB. The run
locked in band 4 with a start error of 21.27 ps, lock 46.92 ns after the
release, 0.013 ps of ripple and a mean error of -0.029 ps, which are the
settling run's figures at tt in the CI runs of revisions c3a10d3 and 7d916e6
to the digits that the README gives.

Other ways
----------

The co-simulated wrapper could print the band and state at each logic
clock through Icarus, but dll_ctrl sees only the detector's decisions, so it
has no phase error in picoseconds. A ``.control`` loop of ``stop when`` and
``resume``, or of short ``tran`` segments, would change how the transient
itself is run and might move its time points. The raw file changes only where
the waves are written, so we kept to it and did not try the others.
