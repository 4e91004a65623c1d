* Damtap 4-bit deserializer for one detector output

.subckt deser4 early clk clk_logic word0 word1 word2 word3 vdd vss

* shift register, newest bit in s0
x0 early clk s0 s0_n vdd vss dff
x1 s0 clk s1 s1_n vdd vss dff
x2 s1 clk s2 s2_n vdd vss dff
x3 s2 clk s3 s3_n vdd vss dff

* load clock, rising at the falling clk_logic edge
* Five stages, not one: when clk also clocks div4, clk_logic falls about one
* flip-flop delay after the shift, so the load is held back until the shifted
* bits have settled.
xload0 clk_logic load0 vdd vss inv
xload1 load0 load1 vdd vss inv
xload2 load1 load2 vdd vss inv
xload3 load2 load3 vdd vss inv
* 4 fins: drives the four clock pins of the word register
Nload_p load load3 vdd vdd pmos_lvt l=20n nfin=4
Nload_n load load3 vss vss nmos_lvt l=20n nfin=4

* word register, oldest bit in word0
x4 s3 load word0 word0_n vdd vss dff
x5 s2 load word1 word1_n vdd vss dff
x6 s1 load word2 word2_n vdd vss dff
x7 s0 load word3 word3_n vdd vss dff

* wire load
Cs0 s0 vss {wire_cap}
Cs1 s1 vss {wire_cap}
Cs2 s2 vss {wire_cap}
Cs3 s3 vss {wire_cap}
Cs0_n s0_n vss {wire_cap}
Cs1_n s1_n vss {wire_cap}
Cs2_n s2_n vss {wire_cap}
Cs3_n s3_n vss {wire_cap}
Cload0 load0 vss {wire_cap}
Cload1 load1 vss {wire_cap}
Cload2 load2 vss {wire_cap}
Cload3 load3 vss {wire_cap}
Cload load vss {wire_cap}
Cword0_n word0_n vss {wire_cap}
Cword1_n word1_n vss {wire_cap}
Cword2_n word2_n vss {wire_cap}
Cword3_n word3_n vss {wire_cap}
.ends
