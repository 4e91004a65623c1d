Reset held from time zero reads unknown
=======================================

The first run of the Icarus reset test counted every output of both
``dll_ctrl`` instances as unknown at the sample taken before the first clock
edge, although every flop has an asynchronous reset. The bench declared
``rst_n`` with an initial value of 0, so the simulator never saw a falling
edge on it, and the ``negedge rst_n`` branches of the flops did not run until
the first clock edge found ``rst_n`` low.

A chip's reset is an edge or a level seen by each flop, so the bench now
drives ``rst_n`` from unknown to 0 at time zero, as the self-checking bench
does, and the count is 0. A cocotb bench must do the same: assign the reset
after the simulation starts rather than giving it an initial value.

The same run also showed that the bench's tally counted the unknown bits of
its own mask words rather than the bits set in them. Its known-answer test,
a stand-in ``dll_ctrl`` with four unknown bits an instance, read 0 and caught
it.
