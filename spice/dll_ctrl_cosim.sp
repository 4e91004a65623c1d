* dll_ctrl co-simulated in Icarus through d_cosim, shortest windows, hold_fast holds fast mode

.subckt dll_ctrl_cosim clk_logic rst_n pd_a0 pd_a1 pd_a2 pd_a3 pd_b0 pd_b1 pd_b2 pd_b3 lol_hit
+ band_preset0 band_preset1 band_preset2 hold_fast band0 band1 band2 preset pump_en frz refresh_up refresh_dn lock error vdd vss

* inputs, sliced at vdd/2
emid mid vss vdd vss 0.5
ain [%vd(hold_fast mid) %vd(band_preset2 mid) %vd(band_preset1 mid) %vd(band_preset0 mid) %vd(clk_logic mid) %vd(rst_n mid) %vd(pd_a3 mid) %vd(pd_a2 mid) %vd(pd_a1 mid) %vd(pd_a0 mid)
+    %vd(pd_b3 mid) %vd(pd_b2 mid) %vd(pd_b1 mid) %vd(pd_b0 mid) %vd(lol_hit mid)]
+   [d_hold_fast d_preset2 d_preset1 d_preset0 d_clk d_rst_n d_pd_a3 d_pd_a2 d_pd_a1 d_pd_a0 d_pd_b3 d_pd_b2 d_pd_b1 d_pd_b0 d_lol_hit] slicer
.model slicer adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p

* Vectors map most significant bit first. The 24 ps output delay and the bridge ramp put
* the output midpoint about 30 ps after the clock, as the output flops and drivers would.
alogic [d_hold_fast d_preset2 d_preset1 d_preset0 d_clk d_rst_n d_pd_a3 d_pd_a2 d_pd_a1 d_pd_a0 d_pd_b3 d_pd_b2 d_pd_b1 d_pd_b0 d_lol_hit]
+      [d_band2 d_band1 d_band0 d_preset d_pump_en d_frz d_refresh_up d_refresh_dn d_lock d_error
+       d_state2 d_state1 d_state0] logic
* ngspice lowercases this name, so build/rtl/dll_ctrl_cosim.vvp is linked into the run folder
.model logic d_cosim simulation="ivlng" sim_args=["dll_ctrl_cosim.vvp"] delay=24p

* outputs, 0 to 1 and then scaled to the supply
aout [d_band2 d_band1 d_band0 d_preset d_pump_en d_frz d_refresh_up d_refresh_dn d_lock d_error
+     d_state2 d_state1 d_state0]
+    [l_band2 l_band1 l_band0 l_preset l_pump_en l_frz l_refresh_up l_refresh_dn l_lock l_error
+     l_state2 l_state1 l_state0] driver
.model driver dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p

bband2 band2 vss v=v(vdd,vss)*v(l_band2)
bband1 band1 vss v=v(vdd,vss)*v(l_band1)
bband0 band0 vss v=v(vdd,vss)*v(l_band0)
bpreset preset vss v=v(vdd,vss)*v(l_preset)
bpump_en pump_en vss v=v(vdd,vss)*v(l_pump_en)
bfrz frz vss v=v(vdd,vss)*v(l_frz)
brefresh_up refresh_up vss v=v(vdd,vss)*v(l_refresh_up)
brefresh_dn refresh_dn vss v=v(vdd,vss)*v(l_refresh_dn)
block lock vss v=v(vdd,vss)*v(l_lock)
berror error vss v=v(vdd,vss)*v(l_error)

* state code for probing (x.state2 to x.state0)
bstate2 state2 vss v=v(vdd,vss)*v(l_state2)
bstate1 state1 vss v=v(vdd,vss)*v(l_state1)
bstate0 state0 vss v=v(vdd,vss)*v(l_state0)
.ends dll_ctrl_cosim
