v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sampler clock input at rest} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {iopin.sym} -400 -160 0 1 {name=p2 lab=vdd}
C {iopin.sym} -400 -120 0 1 {name=p3 lab=vss}
C {nfet.sym} 0 60 0 0 {name=Ntail model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=node}
C {lab_pin.sym} -20 60 0 1 {name=l2 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 90 0 1 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l4 sig_type=std_logic lab=vss}
T {clocked tail of a four-fin input pair} 90 50 0 0 0.2 0.2 {}
C {pfet.sym} 0 -100 0 0 {name=Npre1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -100 0 1 {name=l6 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=node}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {precharge devices of both latch outputs} 90 -110 0 0 0.2 0.2 {}
C {pfet.sym} 300 -100 0 0 {name=Npre2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 320 -130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -100 0 1 {name=l10 sig_type=std_logic lab=clk}
C {lab_pin.sym} 320 -70 0 1 {name=l11 sig_type=std_logic lab=node}
C {lab_pin.sym} 320 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {with the inputs balanced at rest the outputs and the tail move together, so the three drains share one node} -200 160 0 0 0.2 0.2 {}
C {capa.sym} 300 60 0 0 {name=Cnode value=\{wire_cap\}}
C {lab_pin.sym} 300 30 0 1 {name=l13 sig_type=std_logic lab=node}
C {lab_pin.sym} 300 90 0 1 {name=l14 sig_type=std_logic lab=vss}
