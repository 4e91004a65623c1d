* Damtap charge-redistribution pump

* 1.35 pF holds every fast-mode step inside 0.130 to 0.288 ps of d16 over the
* lock window of 0.25 to 0.35 of vdd at tt, ss and ff (model bench, schematic tables)
.param cint_value=1.35p
* 1.4 fF: near the bottom of vtune an up share sees three times the gap of a down share
.param cup_value=1.4f
* 3.1 fF: r = a_dn/a_up of 1.82, so the up and down steps meet near 0.3 of vdd
.param cdn_value=3.1f

.subckt pump up_b upx upx_b dnx dn dn_b preset vtune vdd vss

* integration capacitor and reservoirs
Cint vtune vss {cint_value*cap_scale}
Cup cup vss {cup_value*cap_scale}
Cdn cdn vss {cdn_value*cap_scale}

* precharge switches
* Each is two devices in series. While off, the node between them is held at
* the far rail, so the device at the reservoir sees a reverse gate bias and
* stops refilling the reservoir, which every share would hand to vtune.
* 8+4 fins: 12 % more resistance than the old single 3-fin device, and the
* device at cup is the smaller one because it alone leaks a refreshed cup away
Nup_rail up_mid up_b vdd vdd pmos_lvt l=20n nfin=8
Nup_cup cup up_b up_mid vdd pmos_lvt l=20n nfin=4
* 6+3 fins: the resistance of the old single 2-fin device, smaller at cdn for the same reason
Ndnx_cdn cdn dnx dnx_mid vss nmos_lvt l=20n nfin=3
Ndnx_rail dnx_mid dnx vss vss nmos_lvt l=20n nfin=6

* middle node guards
* A guard that switched with the precharge drained the reservoir through the
* closing device, so each guard turns off with the precharge edge and on
* only after two inverter delays more.
xup_delay1 up_b up_b_late_b vdd vss inv
xup_delay2 up_b_late_b up_b_late vdd vss inv
xup_hold up_b up_b_late up_guard vdd vss and2
* 1 fin: only holds up_mid at vss between precharges
Nup_guard up_mid up_guard vss vss nmos_lvt l=20n nfin=1
xdnx_delay1 dnx dnx_late_b vdd vss inv
xdnx_delay2 dnx_late_b dnx_late vdd vss inv
xdnx_hold dnx dnx_late dnx_guard vdd vss or2
* 1 fin: only holds dnx_mid at vdd between precharges
Ndnx_guard dnx_mid dnx_guard vdd vdd pmos_lvt l=20n nfin=1

* share switches
* 6+6 fins: share time constant at most 6.6 ps at ss, 6.7 time constants
* while the gate is fully on (step sweep, ss, 0.25 to 0.65 of vdd)
Nupxn cup upx vtune vss nmos_lvt l=20n nfin=6
Nupxp cup upx_b vtune vdd pmos_lvt l=20n nfin=6
Ndnn cdn dn vtune vss nmos_lvt l=20n nfin=6
Ndnp cdn dn_b vtune vdd pmos_lvt l=20n nfin=6

* preset divider, powered only while preset is asserted
xpreset preset preset_b vdd vss inv
* 3 fins against 2 so that the header and the footer match near 3.8 kOhm
Nhead top preset_b vdd vdd pmos_lvt l=20n nfin=3
Nfoot bottom preset vss vss nmos_lvt l=20n nfin=2
* 54k over 21.5k, with about 2.8 kOhm in each of header and footer, sets vtune
* near 0.30 of vdd, the middle of the lock window. The two still make about
* 15 kOhm in parallel, so the preset time constant stays where it was.
Rtop top middle {54k*res_scale}
Rbottom middle bottom {21.5k*res_scale}
* 2+2 fins: speed is set by the 15 kOhm divider, so the switch is kept small for leakage
Npresetn middle preset vtune vss nmos_lvt l=20n nfin=2
Npresetp middle preset_b vtune vdd pmos_lvt l=20n nfin=2

* wire load
Ccup cup vss {wire_cap}
Ccdn cdn vss {wire_cap}
Cup_mid up_mid vss {wire_cap}
Cdnx_mid dnx_mid vss {wire_cap}
Cup_b_late_b up_b_late_b vss {wire_cap}
Cup_b_late up_b_late vss {wire_cap}
Cup_guard up_guard vss {wire_cap}
Cdnx_late_b dnx_late_b vss {wire_cap}
Cdnx_late dnx_late vss {wire_cap}
Cdnx_guard dnx_guard vss {wire_cap}
Cpreset_b preset_b vss {wire_cap}
Ctop top vss {wire_cap}
Cmiddle middle vss {wire_cap}
Cbottom bottom vss {wire_cap}

.ends pump
