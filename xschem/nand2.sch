v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-input NAND} -300 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=b}
C {opin.sym} -300 -120 0 0 {name=p3 lab=y}
C {iopin.sym} -300 -80 0 1 {name=p4 lab=vdd}
C {iopin.sym} -300 -40 0 1 {name=p5 lab=vss}
C {pfet.sym} 0 -120 0 0 {name=Npa model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 -120 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l4 sig_type=std_logic lab=y}
T {one standard gate load per input} 60 -80 0 0 0.15 0.15 {}
C {pfet.sym} 0 40 0 0 {name=Npb model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 40 0 0 {name=l5 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 10 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 40 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 70 0 1 {name=l8 sig_type=std_logic lab=y}
C {nfet.sym} 0 200 0 0 {name=Nna model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 170 0 1 {name=l10 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 200 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l12 sig_type=std_logic lab=n1}
T {2 fins in series: the input load is fixed at one 2-fin pair} 60 240 0 0 0.15 0.15 {}
C {nfet.sym} 0 360 0 0 {name=Nnb model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 360 0 0 {name=l13 sig_type=std_logic lab=b}
C {lab_pin.sym} 20 330 0 1 {name=l14 sig_type=std_logic lab=n1}
C {lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 390 0 1 {name=l16 sig_type=std_logic lab=vss}
C {capa.sym} -300 760 0 0 {name=C1 m=1 value=\{wire_cap\}}
C {lab_pin.sym} -300 730 0 0 {name=l17 sig_type=std_logic lab=n1}
C {lab_pin.sym} -300 790 0 0 {name=l18 sig_type=std_logic lab=vss}
T {wire load of each internal net} -300 820 0 0 0.2 0.2 {}
