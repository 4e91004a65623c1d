Damtap settling run: transistor refbuf, detector, pulses, pump and monitor around fitted stand-ins
.include setup.spice
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6

vdd vdd 0 {vdd}

* reference: a clock driver with real edges behind 100 ohm (a pulse source, or a PWL clock for the step runs)
vsource source 0 {{reference}}
rsource source refin 100

* controller reset, released before the second clk_logic edge; hold_fast holds fast mode in the step runs
vreset rst_n 0 pwl(0 0 {{release}} 0 {{release_end}} {vdd})

xdut refin ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 band0 band1 band2 preset pump_en frz refresh_up refresh_dn
+ clk_logic pd_a0 pd_a1 pd_a2 pd_a3 pd_b0 pd_b1 pd_b2 pd_b3 lol_hit vdd 0 damtap
xctrl clk_logic rst_n pd_a0 pd_a1 pd_a2 pd_a3 pd_b0 pd_b1 pd_b2 pd_b3 lol_hit {{band_preset0}} {{band_preset1}} {{band_preset2}} {{hold_fast}}
+ band0 band1 band2 preset pump_en frz refresh_up refresh_dn lock ctrl_error vdd 0 dll_ctrl_cosim

* phase outputs and their loads
{{phase_loads}}

* wire load on the top nets
cwire_refin refin 0 {wire_cap}
cwire_rst_n rst_n 0 {wire_cap}
cwire_band0 band0 0 {wire_cap}
cwire_band1 band1 0 {wire_cap}
cwire_band2 band2 0 {wire_cap}
cwire_preset preset 0 {wire_cap}
cwire_pump_en pump_en 0 {wire_cap}
cwire_frz frz 0 {wire_cap}
cwire_refresh_up refresh_up 0 {wire_cap}
cwire_refresh_dn refresh_dn 0 {wire_cap}
cwire_clk_logic clk_logic 0 {wire_cap}
cwire_pd_a0 pd_a0 0 {wire_cap}
cwire_pd_a1 pd_a1 0 {wire_cap}
cwire_pd_a2 pd_a2 0 {wire_cap}
cwire_pd_a3 pd_a3 0 {wire_cap}
cwire_pd_b0 pd_b0 0 {wire_cap}
cwire_pd_b1 pd_b1 0 {wire_cap}
cwire_pd_b2 pd_b2 0 {wire_cap}
cwire_pd_b3 pd_b3 0 {wire_cap}
cwire_lol_hit lol_hit 0 {wire_cap}
cwire_lock lock 0 {wire_cap}
cwire_ctrl_error ctrl_error 0 {wire_cap}

.ic v(xdut.vtune)={{vtune0}}
.save v(xdut.ref) v(xdut.refx) v(xdut.xline.n16) v(xdut.vtune) v(xdut.early_a) v(xdut.early_b) v(lock) v(frz) v(pump_en) v(preset) v(refresh_up) v(refresh_dn) v(lol_hit) v(clk_logic) v(xdut.upx) v(xdut.dn) v(band0) v(band1) v(band2)
.tran {{step}} {{tstop}} 0 {{max_step}} uic

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata waves.txt v(xdut.ref) v(xdut.refx) v(xdut.xline.n16) v(xdut.vtune) v(xdut.early_a) v(xdut.early_b) v(lock) v(frz) v(pump_en) v(preset) v(refresh_up) v(refresh_dn) v(lol_hit) v(clk_logic) v(xdut.upx) v(xdut.dn) v(band0) v(band1) v(band2)
.endc
.end
