* Damtap bang-bang phase detector

* early_a: n16 sampled at the replica ref, early_b: p16 sampled at the replica refx
.subckt bbpd ref_ra refx_rb n16 p16 early_a early_b vdd vss
xa n16 ref_ra early_a early_a_n vdd vss dff_pd
xb p16 refx_rb early_b early_b_n vdd vss dff_pd

* wire load
Cearly_a_n early_a_n vss {wire_cap}
Cearly_b_n early_b_n vss {wire_cap}
.ends
