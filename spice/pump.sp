* Damtap charge-redistribution pump

.param cint_value=0.9p
.param reservoir_value=2f

.subckt pump up_b upx upx_b dnx dn dn_b preset vtune vdd vss

* integration capacitor and reservoirs
Cint vtune vss {cint_value*cap_scale}
Cup cup vss {reservoir_value*cap_scale}
Cdn cdn vss {reservoir_value*cap_scale}

* precharge switches
* 3 fins: 3.9 kOhm at ss near vdd, so cup reaches vdd within 6 time constants of a 62 ps pulse
Nup cup up_b vdd vdd pmos_lvt l=20n nfin=3
* 2 fins: 3.8 kOhm at ss near vss, the NMOS needs fewer fins than the PMOS
Ndnx cdn dnx vss vss nmos_lvt l=20n nfin=2

* share switches
* 6+6 fins: share time constant at most 6.1 ps at ss (pump bench), over 7
* time constants while the gate is fully on
Nupxn cup upx vtune vss nmos_lvt l=20n nfin=6
Nupxp cup upx_b vtune vdd pmos_lvt l=20n nfin=6
Ndnn cdn dn vtune vss nmos_lvt l=20n nfin=6
Ndnp cdn dn_b vtune vdd pmos_lvt l=20n nfin=6

* preset divider, powered only while preset is asserted
xpreset preset preset_b vdd vss inv
* 3 fins against 2 so that the header and the footer match near 3.8 kOhm
Nhead top preset_b vdd vdd pmos_lvt l=20n nfin=3
Nfoot bottom preset vss vss nmos_lvt l=20n nfin=2
Rtop top middle {30k*res_scale}
Rbottom middle bottom {30k*res_scale}
* 2+2 fins: speed is set by the 15 kOhm divider, so the switch is kept small for leakage
Npresetn middle preset vtune vss nmos_lvt l=20n nfin=2
Npresetp middle preset_b vtune vdd pmos_lvt l=20n nfin=2

* wire load
Ccup cup vss {wire_cap}
Ccdn cdn vss {wire_cap}
Cpreset_b preset_b vss {wire_cap}
Ctop top vss {wire_cap}
Cmiddle middle vss {wire_cap}
Cbottom bottom vss {wire_cap}

.ends pump
