* Damtap divide-by-4: logic clock and refresh slot

* Twisted ring of two flip-flops: states q1 q2 = 00, 10, 11, 01, so any start
* state joins the cycle and exactly one bit changes on each clock edge.
.subckt div4 clk clk_logic slot vdd vss
x1 q2_n clk q1 q1_n vdd vss dff
x2 q1 clk q2 q2_n vdd vss dff

* slot is state 10; one input of the AND changes per edge, so it cannot glitch
xslot q1 q2_n slot vdd vss and2

* logic clock driver
* 6 fins: about six gate loads (two deserializers, the monitor, the logic interface)
Nclk_p clk_logic q1_n vdd vdd pmos_lvt l=20n nfin=6
Nclk_n clk_logic q1_n vss vss nmos_lvt l=20n nfin=6

* wire load
Cq1 q1 vss {wire_cap}
Cq1_n q1_n vss {wire_cap}
Cq2 q2 vss {wire_cap}
Cq2_n q2_n vss {wire_cap}
.ends
