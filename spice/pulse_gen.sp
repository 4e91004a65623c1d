* Damtap pump pulse generator

* Every tap and mode input drives exactly one gate input, so the control tap
* buffers all carry the same load. Gates are the standard 2-fin cells.
.subckt pulse_gen cp5 cp9 cp10 cp14 cn5 cn9 cn10 cn14 early_a early_b frz pump_en
+ refresh_up refresh_dn slot up_b upx upx_b dnx dn dn_b vdd vss

* input buffers
xea early_a early_a_b vdd vss inv
xea2 early_a_b early_a_i vdd vss inv
xeb early_b early_b_b vdd vss inv
xeb2 early_b_b early_b_i vdd vss inv
xfrz frz frz_b vdd vss inv
xfrz2 frz_b frz_i vdd vss inv
xen pump_en pump_en_b vdd vss inv
xen2 pump_en_b pump_en_i vdd vss inv
xslot slot slot_b vdd vss inv
xslot2 slot_b slot_i vdd vss inv

* windows, active low: precharge 5 to 9 tau and share 10 to 14 tau after each half
* The windows start 5 tau after the edge, so a decision that resolves slowly near
* lock has settled before its precharge opens.
xwpp cp5 cn9 pump_en_i pre_p_b vdd vss nand3
xwsp cp10 cn14 pump_en_i share_p_b vdd vss nand3
xwpn cn5 cp9 pump_en_i pre_n_b vdd vss nand3
xwsn cn10 cp14 pump_en_i share_n_b vdd vss nand3

* precharge enables, active low
* In fine mode the decision drops out and only a refresh in the slot precharges.
xfup frz_b early_a_b fast_up_p_b vdd vss nand2
xfdn frz_b early_a_i fast_dn_p_b vdd vss nand2
xrup frz_i refresh_up slot_i refresh_up_b vdd vss nand3
xrdn frz_i refresh_dn slot_i refresh_dn_b vdd vss nand3
xeup fast_up_p_b refresh_up_b enable_up_p_b vdd vss and2
xednx fast_dn_p_b refresh_dn_b enable_dnx_p_b vdd vss and2
xeupn frz_b early_b_b enable_up_n_b vdd vss nand2
xednxn frz_b early_b_i enable_dnx_n_b vdd vss nand2

* gated pulses
xgup_p pre_p_b enable_up_p_b up_p vdd vss nor2
xgdnx_p pre_p_b enable_dnx_p_b dnx_p vdd vss nor2
xgup_n pre_n_b enable_up_n_b up_n vdd vss nor2
xgdnx_n pre_n_b enable_dnx_n_b dnx_n vdd vss nor2
xgupx_p share_p_b early_a_i upx_p vdd vss nor2
xgdn_p share_p_b early_a_b dn_p vdd vss nor2
xgupx_n share_n_b early_b_i upx_n vdd vss nor2
xgdn_n share_n_b early_b_b dn_n vdd vss nor2

* switch drivers
xup up_p up_n up_b vdd vss nor2
xdnx dnx_p dnx_n dnx vdd vss or2
xupx upx_p upx_n upx vdd vss or2
xupxb upx_p upx_n upx_b vdd vss nor2
xdn dn_p dn_n dn vdd vss or2
xdnb dn_p dn_n dn_b vdd vss nor2

* wire load
Cearly_a_b early_a_b vss {wire_cap}
Cearly_a_i early_a_i vss {wire_cap}
Cearly_b_b early_b_b vss {wire_cap}
Cearly_b_i early_b_i vss {wire_cap}
Cfrz_b frz_b vss {wire_cap}
Cfrz_i frz_i vss {wire_cap}
Cpump_en_b pump_en_b vss {wire_cap}
Cpump_en_i pump_en_i vss {wire_cap}
Cslot_b slot_b vss {wire_cap}
Cslot_i slot_i vss {wire_cap}
Cpre_p_b pre_p_b vss {wire_cap}
Cshare_p_b share_p_b vss {wire_cap}
Cpre_n_b pre_n_b vss {wire_cap}
Cshare_n_b share_n_b vss {wire_cap}
Cfast_up_p_b fast_up_p_b vss {wire_cap}
Cfast_dn_p_b fast_dn_p_b vss {wire_cap}
Crefresh_up_b refresh_up_b vss {wire_cap}
Crefresh_dn_b refresh_dn_b vss {wire_cap}
Cenable_up_p_b enable_up_p_b vss {wire_cap}
Cenable_dnx_p_b enable_dnx_p_b vss {wire_cap}
Cenable_up_n_b enable_up_n_b vss {wire_cap}
Cenable_dnx_n_b enable_dnx_n_b vss {wire_cap}
Cup_p up_p vss {wire_cap}
Cdnx_p dnx_p vss {wire_cap}
Cup_n up_n vss {wire_cap}
Cdnx_n dnx_n vss {wire_cap}
Cupx_p upx_p vss {wire_cap}
Cdn_p dn_p vss {wire_cap}
Cupx_n upx_n vss {wire_cap}
Cdn_n dn_n vss {wire_cap}

.ends pulse_gen
