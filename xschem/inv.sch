v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic inverter} 0 -180 0 0 0.3 0.3 {}
T {two fins each: drives one gate and a short wire at about 3 ps} 120 -90 0 0 0.2 0.2 {}
C {ipin.sym} -200 -120 0 0 {name=p1 lab=a}
C {opin.sym} 200 -120 0 0 {name=p2 lab=y}
C {iopin.sym} -200 -80 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 -40 0 1 {name=p4 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=Np model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 -60 0 0 {name=l1 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -90 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l4 sig_type=std_logic lab=y}
C {nfet.sym} 0 60 0 0 {name=Nn model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 60 0 0 {name=l5 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 30 0 1 {name=l6 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 90 0 1 {name=l8 sig_type=std_logic lab=vss}
