* Damtap delay line: sixteen elements and the dummies 17 and 18

.subckt delay_line ref refx vtune b0 b1 b2 p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 d17p d17n vdd vss

* element 17 loads element 16 like every other element and gives the late window edge d17n
xe1 ref refx p1 n1 vtune b0 b1 b2 vdd vss delay_element
xe2 p1 n1 p2 n2 vtune b0 b1 b2 vdd vss delay_element
xe3 p2 n2 p3 n3 vtune b0 b1 b2 vdd vss delay_element
xe4 p3 n3 p4 n4 vtune b0 b1 b2 vdd vss delay_element
xe5 p4 n4 p5 n5 vtune b0 b1 b2 vdd vss delay_element
xe6 p5 n5 p6 n6 vtune b0 b1 b2 vdd vss delay_element
xe7 p6 n6 p7 n7 vtune b0 b1 b2 vdd vss delay_element
xe8 p7 n7 p8 n8 vtune b0 b1 b2 vdd vss delay_element
xe9 p8 n8 p9 n9 vtune b0 b1 b2 vdd vss delay_element
xe10 p9 n9 p10 n10 vtune b0 b1 b2 vdd vss delay_element
xe11 p10 n10 p11 n11 vtune b0 b1 b2 vdd vss delay_element
xe12 p11 n11 p12 n12 vtune b0 b1 b2 vdd vss delay_element
xe13 p12 n12 p13 n13 vtune b0 b1 b2 vdd vss delay_element
xe14 p13 n13 p14 n14 vtune b0 b1 b2 vdd vss delay_element
xe15 p14 n14 p15 n15 vtune b0 b1 b2 vdd vss delay_element
xe16 p15 n15 p16 n16 vtune b0 b1 b2 vdd vss delay_element
xe17 p16 n16 d17p d17n vtune b0 b1 b2 vdd vss delay_element

* element 18 loads element 17 as every element is loaded by the next, so d17n
* rises one whole element delay after n16. With only its tap buffers on it,
* element 17 ran 2.9 to 3.7 ps fast at ss and moved the monitor's fast-side
* trip from -14.0 to about -10.5 ps at 2.1 GHz (design note on the monitor's
* late window edge).
xe18 d17p d17n d18p d18n vtune b0 b1 b2 vdd vss delay_element

* wire load of the internal nets
cw_d18p d18p vss {wire_cap}
cw_d18n d18n vss {wire_cap}

.ends
