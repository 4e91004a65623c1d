* Damtap analog top: reference buffer, line, detector, pump and the dividers
.subckt damtap refin ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 band0 band1 band2 preset pump_en frz refresh_up refresh_dn
+ clk_logic pd_a0 pd_a1 pd_a2 pd_a3 pd_b0 pd_b1 pd_b2 pd_b3 lol_hit vdd vss

* reference and replica clocks
xrefbuf refin ref refx ref_ra refx_rb ref_re ref_rl refx_rs refl refxl vtune band0 band1 band2 vdd vss refbuf

* line with its tap buffers
xline ref refx vtune band0 band1 band2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31
+ cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15 cp16
+ cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15 cn16 cd17n vdd vss line

* detector and monitor
xbbpd ref_ra refx_rb cn16 cp16 early_a early_b vdd vss bbpd
xmonitor ref_re ref_rl refx_rs cn15 cd17n clk_logic lol_hit vdd vss monitor

* pulses and pump
xpulse cp5 cp9 cp10 cp14 cn5 cn9 cn10 cn14 early_a early_b frz pump_en refresh_up refresh_dn slot
+ up_b upx upx_b dnx dn dn_b vdd vss pulse_gen
xpump up_b upx upx_b dnx dn dn_b preset vtune vdd vss pump

* logic clock and decision words
xdiv4 refxl clk_logic slot vdd vss div4
xdeser_a early_a refxl clk_logic pd_a0 pd_a1 pd_a2 pd_a3 vdd vss deser4
xdeser_b early_b refl clk_logic pd_b0 pd_b1 pd_b2 pd_b3 vdd vss deser4

* Control taps with no user get one standard gate, so every control buffer sees the same load
xspare_cp1 cp1 spare_cp1 vdd vss inv
xspare_cp2 cp2 spare_cp2 vdd vss inv
xspare_cp3 cp3 spare_cp3 vdd vss inv
xspare_cp4 cp4 spare_cp4 vdd vss inv
xspare_cp6 cp6 spare_cp6 vdd vss inv
xspare_cp7 cp7 spare_cp7 vdd vss inv
xspare_cp8 cp8 spare_cp8 vdd vss inv
xspare_cp11 cp11 spare_cp11 vdd vss inv
xspare_cp12 cp12 spare_cp12 vdd vss inv
xspare_cp13 cp13 spare_cp13 vdd vss inv
xspare_cp15 cp15 spare_cp15 vdd vss inv
xspare_cn1 cn1 spare_cn1 vdd vss inv
xspare_cn2 cn2 spare_cn2 vdd vss inv
xspare_cn3 cn3 spare_cn3 vdd vss inv
xspare_cn4 cn4 spare_cn4 vdd vss inv
xspare_cn6 cn6 spare_cn6 vdd vss inv
xspare_cn7 cn7 spare_cn7 vdd vss inv
xspare_cn8 cn8 spare_cn8 vdd vss inv
xspare_cn11 cn11 spare_cn11 vdd vss inv
xspare_cn12 cn12 spare_cn12 vdd vss inv
xspare_cn13 cn13 spare_cn13 vdd vss inv

* wire load on own nets
cw0 ref vss {wire_cap}
cw1 refx vss {wire_cap}
cw2 ref_ra vss {wire_cap}
cw3 refx_rb vss {wire_cap}
cw4 ref_re vss {wire_cap}
cw50 ref_rl vss {wire_cap}
cw51 refx_rs vss {wire_cap}
cw5 refl vss {wire_cap}
cw6 refxl vss {wire_cap}
cw7 vtune vss {wire_cap}
cw8 early_a vss {wire_cap}
cw9 early_b vss {wire_cap}
cw10 slot vss {wire_cap}
cw11 up_b vss {wire_cap}
cw12 upx vss {wire_cap}
cw13 upx_b vss {wire_cap}
cw14 dnx vss {wire_cap}
cw15 dn vss {wire_cap}
cw16 dn_b vss {wire_cap}
cw17 cp1 vss {wire_cap}
cw18 cp2 vss {wire_cap}
cw19 cp3 vss {wire_cap}
cw20 cp4 vss {wire_cap}
cw21 cp5 vss {wire_cap}
cw22 cp6 vss {wire_cap}
cw23 cp7 vss {wire_cap}
cw24 cp8 vss {wire_cap}
cw25 cp9 vss {wire_cap}
cw26 cp10 vss {wire_cap}
cw27 cp11 vss {wire_cap}
cw28 cp12 vss {wire_cap}
cw29 cp13 vss {wire_cap}
cw30 cp14 vss {wire_cap}
cw31 cp15 vss {wire_cap}
cw32 cp16 vss {wire_cap}
cw33 cn1 vss {wire_cap}
cw34 cn2 vss {wire_cap}
cw35 cn3 vss {wire_cap}
cw36 cn4 vss {wire_cap}
cw37 cn5 vss {wire_cap}
cw38 cn6 vss {wire_cap}
cw39 cn7 vss {wire_cap}
cw40 cn8 vss {wire_cap}
cw41 cn9 vss {wire_cap}
cw42 cn10 vss {wire_cap}
cw43 cn11 vss {wire_cap}
cw44 cn12 vss {wire_cap}
cw45 cn13 vss {wire_cap}
cw46 cn14 vss {wire_cap}
cw47 cn15 vss {wire_cap}
cw48 cn16 vss {wire_cap}
cw49 cd17n vss {wire_cap}
cws_cp1 spare_cp1 vss {wire_cap}
cws_cp2 spare_cp2 vss {wire_cap}
cws_cp3 spare_cp3 vss {wire_cap}
cws_cp4 spare_cp4 vss {wire_cap}
cws_cp6 spare_cp6 vss {wire_cap}
cws_cp7 spare_cp7 vss {wire_cap}
cws_cp8 spare_cp8 vss {wire_cap}
cws_cp11 spare_cp11 vss {wire_cap}
cws_cp12 spare_cp12 vss {wire_cap}
cws_cp13 spare_cp13 vss {wire_cap}
cws_cp15 spare_cp15 vss {wire_cap}
cws_cn1 spare_cn1 vss {wire_cap}
cws_cn2 spare_cn2 vss {wire_cap}
cws_cn3 spare_cn3 vss {wire_cap}
cws_cn4 spare_cn4 vss {wire_cap}
cws_cn6 spare_cn6 vss {wire_cap}
cws_cn7 spare_cn7 vss {wire_cap}
cws_cn8 spare_cn8 vss {wire_cap}
cws_cn11 spare_cn11 vss {wire_cap}
cws_cn12 spare_cn12 vss {wire_cap}
cws_cn13 spare_cn13 vss {wire_cap}
.ends damtap
