v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {phase buffer, non-inverting} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=in}
C {opin.sym} 600 -160 0 0 {name=p2 lab=phase}
C {iopin.sym} -400 -120 0 1 {name=p3 lab=vdd}
C {iopin.sym} -400 -80 0 1 {name=p4 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=Np1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -60 0 1 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=mid}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {first stage two fins: the same tap load as the control buffer} 90 -70 0 0 0.2 0.2 {}
C {nfet.sym} 0 60 0 0 {name=Nn1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=mid}
C {lab_pin.sym} -20 60 0 1 {name=l6 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {capa.sym} 200 0 0 0 {name=Cmid value=\{wire_cap\}}
C {lab_pin.sym} 200 -30 0 1 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 200 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {pfet.sym} 400 -60 0 0 {name=Np2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 -90 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -60 0 1 {name=l12 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=phase}
C {lab_pin.sym} 420 -60 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {second stage four fins: drives the eight-fin sampler clock input and its wire} 490 -70 0 0 0.2 0.2 {}
C {nfet.sym} 400 60 0 0 {name=Nn2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 30 0 1 {name=l15 sig_type=std_logic lab=phase}
C {lab_pin.sym} 380 60 0 1 {name=l16 sig_type=std_logic lab=mid}
C {lab_pin.sym} 420 90 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 60 0 1 {name=l18 sig_type=std_logic lab=vss}
