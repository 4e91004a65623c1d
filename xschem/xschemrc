# Damtap leaf cells: own symbols first, then the stock devices
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
set top_is_subckt 1
set netlist_type spice
