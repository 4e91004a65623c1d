* Damtap deserializer stand-in for the settling run
* The defaults are the tt fit of the digital bench; the settling run sets every
* value from fit_standins at its own corner.

.param deser4_cin_early=0.233f deser4_cin_clk=0.930f deser4_cin_logic=0.233f
.param deser4_shift_delay=26.93p
.param deser4_load_delay=19.69p
.param deser4_word_delay=17.84p
.param deser4_word_rise_delay=0.2p deser4_word_fall_delay=0.1p
.param deser4_word_rise=5.74p deser4_word_fall=5.15p
.param deser4_bridge_delay=0.1p

.subckt deser4_standin early clk clk_logic word0 word1 word2 word3 vdd vss

* pin loads, as measured on the transistor block
Cearly early vss {deser4_cin_early}
Cclk clk vss {deser4_cin_clk}
Clogic clk_logic vss {deser4_cin_logic}
ainputs [early clk clk_logic] [bit clock logic] deser4_input
.model deser4_input adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={deser4_bridge_delay} fall_delay={deser4_bridge_delay})

* shift register, newest bit in s0
ashift0 bit clock NULL NULL s0 s0_n deser4_shift
ashift1 s0 clock NULL NULL s1 s1_n deser4_shift
ashift2 s1 clock NULL NULL s2 s2_n deser4_shift
ashift3 s2 clock NULL NULL s3 s3_n deser4_shift
.model deser4_shift d_dff(clk_delay={deser4_shift_delay} set_delay={deser4_shift_delay}
+ reset_delay={deser4_shift_delay} rise_delay={deser4_bridge_delay} fall_delay={deser4_bridge_delay} ic=0)

* word register on the falling clk_logic edge
aload logic load deser4_load
.model deser4_load d_inverter(rise_delay={deser4_load_delay} fall_delay={deser4_load_delay})
aword0 s3 load NULL NULL w0 w0_n deser4_word
aword1 s2 load NULL NULL w1 w1_n deser4_word
aword2 s1 load NULL NULL w2 w2_n deser4_word
aword3 s0 load NULL NULL w3 w3_n deser4_word
.model deser4_word d_dff(clk_delay={deser4_word_delay} set_delay={deser4_word_delay}
+ reset_delay={deser4_word_delay} rise_delay={deser4_word_rise_delay} fall_delay={deser4_word_fall_delay} ic=0)
aout [w0 w1 w2 w3] [word0 word1 word2 word3] deser4_out
.model deser4_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise={deser4_word_rise} t_fall={deser4_word_fall})
.ends
