Damtap ten reference cycles on the whole transistor deck
.include setup.spice
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6

vdd vdd 0 {vdd}

* reference: a clock driver with real edges behind 100 ohm
vsource source 0 pulse(0 {vdd} {{delay}} {{edge}} {{edge}} {{high}} {{period}})
rsource source refin 100
cwire_refin refin 0 {wire_cap}

* Mode bits are tied as the controller holds them in fast mode, with pump_en
* low in the balance search, and the band is the preset code. So no source
* drives the IP between its blocks.
xdut refin ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 ph31 {{band0}} {{band1}} {{band2}} 0 {{pump_en}} 0 0 0
+ clk_logic pd_a0 pd_a1 pd_a2 pd_a3 pd_b0 pd_b1 pd_b2 pd_b3 lol_hit vdd 0 damtap

* phase outputs drive one lane sampler each
xsampler0 ph0 vdd 0 sampler_load
cwire_ph0 ph0 0 {wire_cap}
xsampler1 ph1 vdd 0 sampler_load
cwire_ph1 ph1 0 {wire_cap}
xsampler2 ph2 vdd 0 sampler_load
cwire_ph2 ph2 0 {wire_cap}
xsampler3 ph3 vdd 0 sampler_load
cwire_ph3 ph3 0 {wire_cap}
xsampler4 ph4 vdd 0 sampler_load
cwire_ph4 ph4 0 {wire_cap}
xsampler5 ph5 vdd 0 sampler_load
cwire_ph5 ph5 0 {wire_cap}
xsampler6 ph6 vdd 0 sampler_load
cwire_ph6 ph6 0 {wire_cap}
xsampler7 ph7 vdd 0 sampler_load
cwire_ph7 ph7 0 {wire_cap}
xsampler8 ph8 vdd 0 sampler_load
cwire_ph8 ph8 0 {wire_cap}
xsampler9 ph9 vdd 0 sampler_load
cwire_ph9 ph9 0 {wire_cap}
xsampler10 ph10 vdd 0 sampler_load
cwire_ph10 ph10 0 {wire_cap}
xsampler11 ph11 vdd 0 sampler_load
cwire_ph11 ph11 0 {wire_cap}
xsampler12 ph12 vdd 0 sampler_load
cwire_ph12 ph12 0 {wire_cap}
xsampler13 ph13 vdd 0 sampler_load
cwire_ph13 ph13 0 {wire_cap}
xsampler14 ph14 vdd 0 sampler_load
cwire_ph14 ph14 0 {wire_cap}
xsampler15 ph15 vdd 0 sampler_load
cwire_ph15 ph15 0 {wire_cap}
xsampler16 ph16 vdd 0 sampler_load
cwire_ph16 ph16 0 {wire_cap}
xsampler17 ph17 vdd 0 sampler_load
cwire_ph17 ph17 0 {wire_cap}
xsampler18 ph18 vdd 0 sampler_load
cwire_ph18 ph18 0 {wire_cap}
xsampler19 ph19 vdd 0 sampler_load
cwire_ph19 ph19 0 {wire_cap}
xsampler20 ph20 vdd 0 sampler_load
cwire_ph20 ph20 0 {wire_cap}
xsampler21 ph21 vdd 0 sampler_load
cwire_ph21 ph21 0 {wire_cap}
xsampler22 ph22 vdd 0 sampler_load
cwire_ph22 ph22 0 {wire_cap}
xsampler23 ph23 vdd 0 sampler_load
cwire_ph23 ph23 0 {wire_cap}
xsampler24 ph24 vdd 0 sampler_load
cwire_ph24 ph24 0 {wire_cap}
xsampler25 ph25 vdd 0 sampler_load
cwire_ph25 ph25 0 {wire_cap}
xsampler26 ph26 vdd 0 sampler_load
cwire_ph26 ph26 0 {wire_cap}
xsampler27 ph27 vdd 0 sampler_load
cwire_ph27 ph27 0 {wire_cap}
xsampler28 ph28 vdd 0 sampler_load
cwire_ph28 ph28 0 {wire_cap}
xsampler29 ph29 vdd 0 sampler_load
cwire_ph29 ph29 0 {wire_cap}
xsampler30 ph30 vdd 0 sampler_load
cwire_ph30 ph30 0 {wire_cap}
xsampler31 ph31 vdd 0 sampler_load
cwire_ph31 ph31 0 {wire_cap}
* logic inputs: one standard gate each, as the controller's input flops
xload_clk_logic clk_logic sink_clk_logic vdd 0 inv
cwire_clk_logic clk_logic 0 {wire_cap}
cwire_sink_clk_logic sink_clk_logic 0 {wire_cap}
xload_pd_a0 pd_a0 sink_pd_a0 vdd 0 inv
cwire_pd_a0 pd_a0 0 {wire_cap}
cwire_sink_pd_a0 sink_pd_a0 0 {wire_cap}
xload_pd_a1 pd_a1 sink_pd_a1 vdd 0 inv
cwire_pd_a1 pd_a1 0 {wire_cap}
cwire_sink_pd_a1 sink_pd_a1 0 {wire_cap}
xload_pd_a2 pd_a2 sink_pd_a2 vdd 0 inv
cwire_pd_a2 pd_a2 0 {wire_cap}
cwire_sink_pd_a2 sink_pd_a2 0 {wire_cap}
xload_pd_a3 pd_a3 sink_pd_a3 vdd 0 inv
cwire_pd_a3 pd_a3 0 {wire_cap}
cwire_sink_pd_a3 sink_pd_a3 0 {wire_cap}
xload_pd_b0 pd_b0 sink_pd_b0 vdd 0 inv
cwire_pd_b0 pd_b0 0 {wire_cap}
cwire_sink_pd_b0 sink_pd_b0 0 {wire_cap}
xload_pd_b1 pd_b1 sink_pd_b1 vdd 0 inv
cwire_pd_b1 pd_b1 0 {wire_cap}
cwire_sink_pd_b1 sink_pd_b1 0 {wire_cap}
xload_pd_b2 pd_b2 sink_pd_b2 vdd 0 inv
cwire_pd_b2 pd_b2 0 {wire_cap}
cwire_sink_pd_b2 sink_pd_b2 0 {wire_cap}
xload_pd_b3 pd_b3 sink_pd_b3 vdd 0 inv
cwire_pd_b3 pd_b3 0 {wire_cap}
cwire_sink_pd_b3 sink_pd_b3 0 {wire_cap}
xload_lol_hit lol_hit sink_lol_hit vdd 0 inv
cwire_lol_hit lol_hit 0 {wire_cap}
cwire_sink_lol_hit sink_lol_hit 0 {wire_cap}

.ic v(xdut.vtune)={{vtune0}}
.save v(xdut.ref) v(xdut.refx) v({{n16}}) v({{p16}}) v(xdut.early_a) v(xdut.early_b) v(xdut.upx) v(xdut.dn) v(xdut.vtune) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21) v(ph22) v(ph23) v(ph24) v(ph25) v(ph26) v(ph27) v(ph28) v(ph29) v(ph30) v(ph31)
.tran {{step}} {{tstop}} 0 {{max_step}} uic

.control
set wr_singlescale
set wr_vecnames
run
rusage time
wrdata waves.txt v(xdut.ref) v(xdut.refx) v({{n16}}) v({{p16}}) v(xdut.early_a) v(xdut.early_b) v(xdut.upx) v(xdut.dn) v(xdut.vtune) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15) v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21) v(ph22) v(ph23) v(ph24) v(ph25) v(ph26) v(ph27) v(ph28) v(ph29) v(ph30) v(ph31)
.endc
.end
