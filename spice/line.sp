* Damtap line: delay line with a phase buffer path and a control buffer path on every tap

.subckt line ref refx vtune b0 b1 b2 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 cp1 cp2 cp3 cp4 cp5 cp6 cp7 cp8 cp9 cp10 cp11 cp12 cp13 cp14 cp15 cp16 cn1 cn2 cn3 cn4 cn5 cn6 cn7 cn8 cn9 cn10 cn11 cn12 cn13 cn14 cn15 cn16 cd17n vdd vss

xline ref refx vtune b0 b1 b2 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 d17p d17n vdd vss delay_line

* phase path
xtpp1 p1 tpp1 vdd vss tap_buffer
xphp1 tpp1 ph0 vdd vss phase_buffer
xtpp2 p2 tpp2 vdd vss tap_buffer
xphp2 tpp2 ph1 vdd vss phase_buffer
xtpp3 p3 tpp3 vdd vss tap_buffer
xphp3 tpp3 ph2 vdd vss phase_buffer
xtpp4 p4 tpp4 vdd vss tap_buffer
xphp4 tpp4 ph3 vdd vss phase_buffer
xtpp5 p5 tpp5 vdd vss tap_buffer
xphp5 tpp5 ph4 vdd vss phase_buffer
xtpp6 p6 tpp6 vdd vss tap_buffer
xphp6 tpp6 ph5 vdd vss phase_buffer
xtpp7 p7 tpp7 vdd vss tap_buffer
xphp7 tpp7 ph6 vdd vss phase_buffer
xtpp8 p8 tpp8 vdd vss tap_buffer
xphp8 tpp8 ph7 vdd vss phase_buffer
xtpp9 p9 tpp9 vdd vss tap_buffer
xphp9 tpp9 ph8 vdd vss phase_buffer
xtpp10 p10 tpp10 vdd vss tap_buffer
xphp10 tpp10 ph9 vdd vss phase_buffer
xtpp11 p11 tpp11 vdd vss tap_buffer
xphp11 tpp11 ph10 vdd vss phase_buffer
xtpp12 p12 tpp12 vdd vss tap_buffer
xphp12 tpp12 ph11 vdd vss phase_buffer
xtpp13 p13 tpp13 vdd vss tap_buffer
xphp13 tpp13 ph12 vdd vss phase_buffer
xtpp14 p14 tpp14 vdd vss tap_buffer
xphp14 tpp14 ph13 vdd vss phase_buffer
xtpp15 p15 tpp15 vdd vss tap_buffer
xphp15 tpp15 ph14 vdd vss phase_buffer
xtpp16 p16 tpp16 vdd vss tap_buffer
xphp16 tpp16 ph15 vdd vss phase_buffer
xtpn1 n1 tpn1 vdd vss tap_buffer
xphn1 tpn1 ph16 vdd vss phase_buffer
xtpn2 n2 tpn2 vdd vss tap_buffer
xphn2 tpn2 ph17 vdd vss phase_buffer
xtpn3 n3 tpn3 vdd vss tap_buffer
xphn3 tpn3 ph18 vdd vss phase_buffer
xtpn4 n4 tpn4 vdd vss tap_buffer
xphn4 tpn4 ph19 vdd vss phase_buffer
xtpn5 n5 tpn5 vdd vss tap_buffer
xphn5 tpn5 ph20 vdd vss phase_buffer
xtpn6 n6 tpn6 vdd vss tap_buffer
xphn6 tpn6 ph21 vdd vss phase_buffer
xtpn7 n7 tpn7 vdd vss tap_buffer
xphn7 tpn7 ph22 vdd vss phase_buffer
xtpn8 n8 tpn8 vdd vss tap_buffer
xphn8 tpn8 ph23 vdd vss phase_buffer
xtpn9 n9 tpn9 vdd vss tap_buffer
xphn9 tpn9 ph24 vdd vss phase_buffer
xtpn10 n10 tpn10 vdd vss tap_buffer
xphn10 tpn10 ph25 vdd vss phase_buffer
xtpn11 n11 tpn11 vdd vss tap_buffer
xphn11 tpn11 ph26 vdd vss phase_buffer
xtpn12 n12 tpn12 vdd vss tap_buffer
xphn12 tpn12 ph27 vdd vss phase_buffer
xtpn13 n13 tpn13 vdd vss tap_buffer
xphn13 tpn13 ph28 vdd vss phase_buffer
xtpn14 n14 tpn14 vdd vss tap_buffer
xphn14 tpn14 ph29 vdd vss phase_buffer
xtpn15 n15 tpn15 vdd vss tap_buffer
xphn15 tpn15 ph30 vdd vss phase_buffer
xtpn16 n16 tpn16 vdd vss tap_buffer
xphn16 tpn16 ph31 vdd vss phase_buffer

* control path
xtcp1 p1 cp1 vdd vss tap_buffer
xtcp2 p2 cp2 vdd vss tap_buffer
xtcp3 p3 cp3 vdd vss tap_buffer
xtcp4 p4 cp4 vdd vss tap_buffer
xtcp5 p5 cp5 vdd vss tap_buffer
xtcp6 p6 cp6 vdd vss tap_buffer
xtcp7 p7 cp7 vdd vss tap_buffer
xtcp8 p8 cp8 vdd vss tap_buffer
xtcp9 p9 cp9 vdd vss tap_buffer
xtcp10 p10 cp10 vdd vss tap_buffer
xtcp11 p11 cp11 vdd vss tap_buffer
xtcp12 p12 cp12 vdd vss tap_buffer
xtcp13 p13 cp13 vdd vss tap_buffer
xtcp14 p14 cp14 vdd vss tap_buffer
xtcp15 p15 cp15 vdd vss tap_buffer
xtcp16 p16 cp16 vdd vss tap_buffer
xtcn1 n1 cn1 vdd vss tap_buffer
xtcn2 n2 cn2 vdd vss tap_buffer
xtcn3 n3 cn3 vdd vss tap_buffer
xtcn4 n4 cn4 vdd vss tap_buffer
xtcn5 n5 cn5 vdd vss tap_buffer
xtcn6 n6 cn6 vdd vss tap_buffer
xtcn7 n7 cn7 vdd vss tap_buffer
xtcn8 n8 cn8 vdd vss tap_buffer
xtcn9 n9 cn9 vdd vss tap_buffer
xtcn10 n10 cn10 vdd vss tap_buffer
xtcn11 n11 cn11 vdd vss tap_buffer
xtcn12 n12 cn12 vdd vss tap_buffer
xtcn13 n13 cn13 vdd vss tap_buffer
xtcn14 n14 cn14 vdd vss tap_buffer
xtcn15 n15 cn15 vdd vss tap_buffer
xtcn16 n16 cn16 vdd vss tap_buffer

* element 17 carries both paths, so element 16 sees the same load as the rest
xtpp17 d17p tpp17 vdd vss tap_buffer
xphp17 tpp17 phd17p vdd vss phase_buffer
xdpp17 phd17p dpp17 vdd vss inv
xtpn17 d17n tpn17 vdd vss tap_buffer
xphn17 tpn17 phd17n vdd vss phase_buffer
xdpn17 phd17n dpn17 vdd vss inv
xtcp17 d17p cd17p vdd vss tap_buffer
xdcp17 cd17p dcp17 vdd vss inv
xtcn17 d17n cd17n vdd vss tap_buffer

* wire load of the internal nets
cw_p1 p1 vss {wire_cap}
cw_p2 p2 vss {wire_cap}
cw_p3 p3 vss {wire_cap}
cw_p4 p4 vss {wire_cap}
cw_p5 p5 vss {wire_cap}
cw_p6 p6 vss {wire_cap}
cw_p7 p7 vss {wire_cap}
cw_p8 p8 vss {wire_cap}
cw_p9 p9 vss {wire_cap}
cw_p10 p10 vss {wire_cap}
cw_p11 p11 vss {wire_cap}
cw_p12 p12 vss {wire_cap}
cw_p13 p13 vss {wire_cap}
cw_p14 p14 vss {wire_cap}
cw_p15 p15 vss {wire_cap}
cw_p16 p16 vss {wire_cap}
cw_n1 n1 vss {wire_cap}
cw_n2 n2 vss {wire_cap}
cw_n3 n3 vss {wire_cap}
cw_n4 n4 vss {wire_cap}
cw_n5 n5 vss {wire_cap}
cw_n6 n6 vss {wire_cap}
cw_n7 n7 vss {wire_cap}
cw_n8 n8 vss {wire_cap}
cw_n9 n9 vss {wire_cap}
cw_n10 n10 vss {wire_cap}
cw_n11 n11 vss {wire_cap}
cw_n12 n12 vss {wire_cap}
cw_n13 n13 vss {wire_cap}
cw_n14 n14 vss {wire_cap}
cw_n15 n15 vss {wire_cap}
cw_n16 n16 vss {wire_cap}
cw_d17p d17p vss {wire_cap}
cw_d17n d17n vss {wire_cap}
cw_tpp1 tpp1 vss {wire_cap}
cw_tpp2 tpp2 vss {wire_cap}
cw_tpp3 tpp3 vss {wire_cap}
cw_tpp4 tpp4 vss {wire_cap}
cw_tpp5 tpp5 vss {wire_cap}
cw_tpp6 tpp6 vss {wire_cap}
cw_tpp7 tpp7 vss {wire_cap}
cw_tpp8 tpp8 vss {wire_cap}
cw_tpp9 tpp9 vss {wire_cap}
cw_tpp10 tpp10 vss {wire_cap}
cw_tpp11 tpp11 vss {wire_cap}
cw_tpp12 tpp12 vss {wire_cap}
cw_tpp13 tpp13 vss {wire_cap}
cw_tpp14 tpp14 vss {wire_cap}
cw_tpp15 tpp15 vss {wire_cap}
cw_tpp16 tpp16 vss {wire_cap}
cw_tpp17 tpp17 vss {wire_cap}
cw_tpn1 tpn1 vss {wire_cap}
cw_tpn2 tpn2 vss {wire_cap}
cw_tpn3 tpn3 vss {wire_cap}
cw_tpn4 tpn4 vss {wire_cap}
cw_tpn5 tpn5 vss {wire_cap}
cw_tpn6 tpn6 vss {wire_cap}
cw_tpn7 tpn7 vss {wire_cap}
cw_tpn8 tpn8 vss {wire_cap}
cw_tpn9 tpn9 vss {wire_cap}
cw_tpn10 tpn10 vss {wire_cap}
cw_tpn11 tpn11 vss {wire_cap}
cw_tpn12 tpn12 vss {wire_cap}
cw_tpn13 tpn13 vss {wire_cap}
cw_tpn14 tpn14 vss {wire_cap}
cw_tpn15 tpn15 vss {wire_cap}
cw_tpn16 tpn16 vss {wire_cap}
cw_tpn17 tpn17 vss {wire_cap}
cw_phd17p phd17p vss {wire_cap}
cw_dpp17 dpp17 vss {wire_cap}
cw_phd17n phd17n vss {wire_cap}
cw_dpn17 dpn17 vss {wire_cap}
cw_cd17p cd17p vss {wire_cap}
cw_dcp17 dcp17 vss {wire_cap}

.ends
