"""Damtap: benches, measurements and the loop model of the 32-phase DLL."""
