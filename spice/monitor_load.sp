* Damtap loss-of-lock monitor as a load only, for runs in which dll_ctrl cannot be in lock
* Every gate input that the monitor puts on its clocks, n15, d17n and clk_logic is kept as the
* same standard gate, driving the gate that follows it, so refbuf, the tap buffers and the
* divider see the monitor's load. The sampling flops behind those inputs are left out.

.subckt monitor_load ref_re ref_rl refx_rs n15 d17n clk_logic lol_hit vdd vss

* ref_re, ref_rl: the clock inverters of the window samplers; refx_rs: the local ref inverter
* The samplers' second clock inverter has one fin, so the replica's next gate is one fin heavier.
xearly_clk ref_re early_c1 vdd vss inv
xearly_clk_next early_c1 early_c2 vdd vss inv
xlate_clk ref_rl late_c1 vdd vss inv
xlate_clk_next late_c1 late_c2 vdd vss inv
xlocal refx_rs local vdd vss inv
xlocal_next local local_next vdd vss inv

* n15 and d17n: the data inverters of the window samplers
xearly_d n15 early_d1 vdd vss inv
xearly_d_next early_d1 early_d2 vdd vss inv
xlate_d d17n late_d1 vdd vss inv
xlate_d_next late_d1 late_d2 vdd vss inv

* clk_logic: data inverter of seen, clock inverter of the collector and the clear gate
xseen_d clk_logic seen_db vdd vss inv
xseen_d_next seen_db seen_next vdd vss inv
xcollect_clk clk_logic collect_cn vdd vss inv
xcollect_clk_next collect_cn collect_cp vdd vss inv
xclear clk_logic vdd clear vdd vss and2

* lol_hit held low: a trip only counts in lock
xlol_low vdd lol_hit vdd vss inv

* wire load
Cearly_c1 early_c1 vss {wire_cap}
Cearly_c2 early_c2 vss {wire_cap}
Clate_c1 late_c1 vss {wire_cap}
Clate_c2 late_c2 vss {wire_cap}
Clocal local vss {wire_cap}
Clocal_next local_next vss {wire_cap}
Cearly_d1 early_d1 vss {wire_cap}
Cearly_d2 early_d2 vss {wire_cap}
Clate_d1 late_d1 vss {wire_cap}
Clate_d2 late_d2 vss {wire_cap}
Cseen_db seen_db vss {wire_cap}
Cseen_next seen_next vss {wire_cap}
Ccollect_cn collect_cn vss {wire_cap}
Ccollect_cp collect_cp vss {wire_cap}
Cclear clear vss {wire_cap}
.ends
