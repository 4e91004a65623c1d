dll_ctrl co-simulation: sequence to lock and one refresh each way, shortest windows

.include ../spice/dll_ctrl_cosim.sp
.param vdd=0.7
.param hold=0

vdd vdd 0 {vdd}

* clk_logic rises at 1 ns and every 2 ns after, reset is released at 4 ns
vclk clk_logic 0 pulse(0 {vdd} 1n 10p 10p 990p 2n)
vrst rst_n 0 pwl(0 0 3.99n 0 4.01n {vdd})
vlol lol_hit 0 0
vhold hold_fast 0 {hold}

* Words change on falling clock edges: dithering until 30 ns, one all-0 pair (slow) taken at
* 31 ns, dithering, one all-1 pair (fast) taken at 39 ns, then dithering again. Dithering words
* are a = 1010 and b = 0101.
va3 pd_a3 0 pwl(0 {vdd} 29.99n {vdd} 30.01n 0 31.99n 0 32.01n {vdd})
va2 pd_a2 0 pwl(0 0 37.99n 0 38.01n {vdd} 39.99n {vdd} 40.01n 0)
va1 pd_a1 0 pwl(0 {vdd} 29.99n {vdd} 30.01n 0 31.99n 0 32.01n {vdd})
va0 pd_a0 0 pwl(0 0 37.99n 0 38.01n {vdd} 39.99n {vdd} 40.01n 0)
vb3 pd_b3 0 pwl(0 0 37.99n 0 38.01n {vdd} 39.99n {vdd} 40.01n 0)
vb2 pd_b2 0 pwl(0 {vdd} 29.99n {vdd} 30.01n 0 31.99n 0 32.01n {vdd})
vb1 pd_b1 0 pwl(0 0 37.99n 0 38.01n {vdd} 39.99n {vdd} 40.01n 0)
vb0 pd_b0 0 pwl(0 {vdd} 29.99n {vdd} 30.01n 0 31.99n 0 32.01n {vdd})

xctrl clk_logic rst_n pd_a0 pd_a1 pd_a2 pd_a3 pd_b0 pd_b1 pd_b2 pd_b3 lol_hit vdd 0 vdd hold_fast
+ band0 band1 band2 preset pump_en frz refresh_up refresh_dn lock ctrl_error vdd 0 dll_ctrl_cosim

.tran 1p 50n

* sequence
.meas tran t_fast when v(pump_en)={vdd/2} rise=1
.meas tran t_fine when v(frz)={vdd/2} rise=1
.meas tran t_lock when v(lock)={vdd/2} rise=1
.meas tran output_delay trig v(clk_logic) val={vdd/2} rise=8 targ v(pump_en) val={vdd/2} rise=1
.meas tran lock_min min v(lock) from=28n to=50n
.meas tran frz_min min v(frz) from=24n to=50n
.meas tran preset_max max v(preset)
.meas tran error_max max v(ctrl_error)

* state code in each mode
.meas tran state_preset max v(xctrl.state0) from=0 to=8n
.meas tran state_fast0 find v(xctrl.state0) at=18n
.meas tran state_fast1 find v(xctrl.state1) at=18n
.meas tran state_fine0 find v(xctrl.state0) at=25n
.meas tran state_fine1 find v(xctrl.state1) at=25n
.meas tran state_lock0 find v(xctrl.state0) at=33n
.meas tran state_lock1 find v(xctrl.state1) at=33n
.meas tran state_lock2 find v(xctrl.state2) at=33n

* band code 5, pinned at the preset inputs
.meas tran band0_level find v(band0) at=33n
.meas tran band1_level find v(band1) at=33n
.meas tran band2_level find v(band2) at=33n

* refresh pulses
.meas tran up_rise when v(refresh_up)={vdd/2} rise=1
.meas tran up_fall when v(refresh_up)={vdd/2} fall=1
.meas tran up_area integ v(refresh_up) from=0 to=50n
.meas tran dn_rise when v(refresh_dn)={vdd/2} rise=1
.meas tran dn_fall when v(refresh_dn)={vdd/2} fall=1
.meas tran dn_area integ v(refresh_dn) from=0 to=50n

.end
