* Damtap loss-of-lock monitor

.subckt monitor ref_re ref_rl refx_rs n15 d17n clk_logic lol_hit vdd vss

* window samplers: n15 must read 1 and d17n must read 0
* Each is clocked by a tap buffer of its own that drives nothing else, as the
* detector is, so both sample where the detector does.
xearly n15 ref_re early early_n vdd vss dff_pd
xlate d17n ref_rl late late_n vdd vss dff_pd
xmiss early_n late miss vdd vss or2

* local ref for the sticky bit, from a tap buffer on refx so that no window
* clock carries it; refx_rs falls as ref rises
xlocal refx_rs local vdd vss inv

* sticky bit: sticky <= (miss | sticky) & ~clear
xany miss sticky any_n vdd vss nor2
xkeep any_n clear sticky_d vdd vss nor2
xsticky sticky_d local sticky sticky_n vdd vss dff

* clear at the first ref edge after each rising clk_logic edge
* clk_logic rises half a period after ref, so seen and clear settle well before the next edge.
xseen clk_logic local seen seen_n vdd vss dff
xclear clk_logic seen_n clear vdd vss and2

* collector: lol_hit is miss | sticky at the rising clk_logic edge
xcollect any_n clk_logic lol_hit_n lol_hit vdd vss dff

* wire load
Cearly early vss {wire_cap}
Cearly_n early_n vss {wire_cap}
Clate late vss {wire_cap}
Clate_n late_n vss {wire_cap}
Cmiss miss vss {wire_cap}
Clocal local vss {wire_cap}
Cany_n any_n vss {wire_cap}
Csticky_d sticky_d vss {wire_cap}
Csticky sticky vss {wire_cap}
Csticky_n sticky_n vss {wire_cap}
Cseen seen vss {wire_cap}
Cseen_n seen_n vss {wire_cap}
Cclear clear vss {wire_cap}
Clol_hit_n lol_hit_n vss {wire_cap}
.ends
