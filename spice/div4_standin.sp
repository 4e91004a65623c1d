* Damtap divide-by-4 stand-in for the settling run
* The defaults are the tt fit of the digital bench; the settling run sets every
* value from fit_standins at its own corner.

.param div4_cin=0.465f
.param div4_flop_delay=11.14p
.param div4_logic_rise_delay=7.17p div4_logic_fall_delay=7.14p
.param div4_slot_rise_delay=18.92p div4_slot_fall_delay=12.89p
.param div4_logic_rise=4.27p div4_logic_fall=3.90p
.param div4_slot_rise=5.81p div4_slot_fall=4.65p
.param div4_bridge_delay=0.1p

.subckt div4_standin clk clk_logic slot vdd vss

* clock pin load, as measured on the transistor block
Cclk clk vss {div4_cin}
aclock [clk] [clock] div4_input
.model div4_input adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={div4_bridge_delay} fall_delay={div4_bridge_delay})

* twisted ring
aflop1 q2_n clock NULL NULL q1 q1_n div4_flop
aflop2 q1 clock NULL NULL q2 q2_n div4_flop
.model div4_flop d_dff(clk_delay={div4_flop_delay} set_delay={div4_flop_delay}
+ reset_delay={div4_flop_delay} rise_delay={div4_bridge_delay} fall_delay={div4_bridge_delay} ic=0)

* outputs
alogic q1 logic div4_logic_gate
.model div4_logic_gate d_buffer(rise_delay={div4_logic_rise_delay} fall_delay={div4_logic_fall_delay})
aslot [q1 q2_n] slot_digital div4_slot_gate
.model div4_slot_gate d_and(rise_delay={div4_slot_rise_delay} fall_delay={div4_slot_fall_delay})
alogic_out [logic] [clk_logic] div4_logic_out
.model div4_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={div4_logic_rise} t_fall={div4_logic_fall})
aslot_out [slot_digital] [slot] div4_slot_out
.model div4_slot_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={div4_slot_rise} t_fall={div4_slot_fall})
.ends
