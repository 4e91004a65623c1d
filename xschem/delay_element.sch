v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pseudo-differential delay element} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {opin.sym} 600 -120 0 0 {name=p3 lab=outp}
C {opin.sym} 600 -80 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vtune}
C {ipin.sym} -400 0 0 0 {name=p6 lab=b0}
C {ipin.sym} -400 40 0 0 {name=p7 lab=b1}
C {ipin.sym} -400 80 0 0 {name=p8 lab=b2}
C {iopin.sym} -400 120 0 1 {name=p9 lab=vdd}
C {iopin.sym} -400 160 0 1 {name=p10 lab=vss}
C {pfet.sym} 0 -60 0 0 {name=Nspp model=pmos_lvt l=40n nfin=7}
C {lab_pin.sym} 20 -90 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -60 0 1 {name=l2 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {strong: twice minimum length for flicker noise and matching, seven fins bring band 0 to 12.3 ps at the top of vtune at ss (line bench), under the 14.9 ps of 2.1 GHz} 90 -70 0 0 0.2 0.2 {}
C {nfet.sym} 0 60 0 0 {name=Nsnp model=nmos_lvt l=40n nfin=7}
C {lab_pin.sym} 20 30 0 1 {name=l5 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 60 0 1 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 90 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 1 {name=l8 sig_type=std_logic lab=vss}
C {pfet.sym} 300 -60 0 0 {name=Nwpp model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 320 -90 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -60 0 1 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 -30 0 1 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {weak cross-coupled pair: one seventh of the strong drive, holds the outputs complementary} 390 -70 0 0 0.2 0.2 {}
C {nfet.sym} 300 60 0 0 {name=Nwnp model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 320 30 0 1 {name=l13 sig_type=std_logic lab=outp}
C {lab_pin.sym} 280 60 0 1 {name=l14 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 90 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 60 0 1 {name=l16 sig_type=std_logic lab=vss}
C {nfet.sym} 600 0 0 0 {name=Nvp model=nmos_lvt l=160n nfin=15}
C {lab_pin.sym} 620 -30 0 1 {name=l17 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 580 0 0 1 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 30 0 1 {name=l19 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 620 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {vtune varactor: eight times minimum length gives about fifteen times more capacitance on than off, so little fixed load; fifteen fins tune each band by about 40 %} 690 -10 0 0 0.2 0.2 {}
C {nfet.sym} 600 300 0 0 {name=Nb0p model=nmos_lvt l=140n nfin=2}
C {lab_pin.sym} 620 270 0 1 {name=l21 sig_type=std_logic lab=y0}
C {lab_pin.sym} 580 300 0 1 {name=l22 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 330 0 1 {name=l23 sig_type=std_logic lab=y0}
C {lab_pin.sym} 620 300 0 1 {name=l24 sig_type=std_logic lab=vss}
T {band varactor, binary weighted 2, 4, 8 fins: its channel sits at 0 V when the bit is set and loads the output like the vtune varactor at its low end; long channel keeps the off load small} 690 290 0 0 0.2 0.2 {}
C {nfet.sym} 600 500 0 0 {name=Nb1p model=nmos_lvt l=140n nfin=4}
C {lab_pin.sym} 620 470 0 1 {name=l25 sig_type=std_logic lab=y1}
C {lab_pin.sym} 580 500 0 1 {name=l26 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 530 0 1 {name=l27 sig_type=std_logic lab=y1}
C {lab_pin.sym} 620 500 0 1 {name=l28 sig_type=std_logic lab=vss}
C {nfet.sym} 600 700 0 0 {name=Nb2p model=nmos_lvt l=140n nfin=8}
C {lab_pin.sym} 620 670 0 1 {name=l29 sig_type=std_logic lab=y2}
C {lab_pin.sym} 580 700 0 1 {name=l30 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 730 0 1 {name=l31 sig_type=std_logic lab=y2}
C {lab_pin.sym} 620 700 0 1 {name=l32 sig_type=std_logic lab=vss}
C {pfet.sym} 1100 -60 0 0 {name=Nspn model=pmos_lvt l=40n nfin=7}
C {lab_pin.sym} 1120 -90 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 -60 0 1 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1120 -30 0 1 {name=l35 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1120 -60 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {nfet.sym} 1100 60 0 0 {name=Nsnn model=nmos_lvt l=40n nfin=7}
C {lab_pin.sym} 1120 30 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1080 60 0 1 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1120 90 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 60 0 1 {name=l40 sig_type=std_logic lab=vss}
C {pfet.sym} 1400 -60 0 0 {name=Nwpn model=pmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1420 -90 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -60 0 1 {name=l42 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 -30 0 1 {name=l43 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1420 -60 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {nfet.sym} 1400 60 0 0 {name=Nwnn model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1420 30 0 1 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1380 60 0 1 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1420 90 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 60 0 1 {name=l48 sig_type=std_logic lab=vss}
C {nfet.sym} 1700 0 0 0 {name=Nvn model=nmos_lvt l=160n nfin=15}
C {lab_pin.sym} 1720 -30 0 1 {name=l49 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1680 0 0 1 {name=l50 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1720 30 0 1 {name=l51 sig_type=std_logic lab=vtune}
C {lab_pin.sym} 1720 0 0 1 {name=l52 sig_type=std_logic lab=vss}
C {nfet.sym} 1700 300 0 0 {name=Nb0n model=nmos_lvt l=140n nfin=2}
C {lab_pin.sym} 1720 270 0 1 {name=l53 sig_type=std_logic lab=y0}
C {lab_pin.sym} 1680 300 0 1 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1720 330 0 1 {name=l55 sig_type=std_logic lab=y0}
C {lab_pin.sym} 1720 300 0 1 {name=l56 sig_type=std_logic lab=vss}
C {nfet.sym} 1700 500 0 0 {name=Nb1n model=nmos_lvt l=140n nfin=4}
C {lab_pin.sym} 1720 470 0 1 {name=l57 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1680 500 0 1 {name=l58 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1720 530 0 1 {name=l59 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1720 500 0 1 {name=l60 sig_type=std_logic lab=vss}
C {nfet.sym} 1700 700 0 0 {name=Nb2n model=nmos_lvt l=140n nfin=8}
C {lab_pin.sym} 1720 670 0 1 {name=l61 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1680 700 0 1 {name=l62 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1720 730 0 1 {name=l63 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1720 700 0 1 {name=l64 sig_type=std_logic lab=vss}
C {pfet.sym} -600 240 0 0 {name=Nip0 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -580 210 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 240 0 1 {name=l66 sig_type=std_logic lab=b0}
C {lab_pin.sym} -580 270 0 1 {name=l67 sig_type=std_logic lab=y0}
C {lab_pin.sym} -580 240 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {band bit inverter: drives the channel side of the band varactors, a static node} -510 230 0 0 0.2 0.2 {}
C {nfet.sym} -600 360 0 0 {name=Nin0 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -580 330 0 1 {name=l69 sig_type=std_logic lab=y0}
C {lab_pin.sym} -620 360 0 1 {name=l70 sig_type=std_logic lab=b0}
C {lab_pin.sym} -580 390 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 360 0 1 {name=l72 sig_type=std_logic lab=vss}
C {capa.sym} -400 300 0 0 {name=Cw0 value=\{wire_cap\}}
C {lab_pin.sym} -400 270 0 1 {name=l73 sig_type=std_logic lab=y0}
C {lab_pin.sym} -400 330 0 1 {name=l74 sig_type=std_logic lab=vss}
C {pfet.sym} -600 440 0 0 {name=Nip1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -580 410 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 440 0 1 {name=l76 sig_type=std_logic lab=b1}
C {lab_pin.sym} -580 470 0 1 {name=l77 sig_type=std_logic lab=y1}
C {lab_pin.sym} -580 440 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {nfet.sym} -600 560 0 0 {name=Nin1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -580 530 0 1 {name=l79 sig_type=std_logic lab=y1}
C {lab_pin.sym} -620 560 0 1 {name=l80 sig_type=std_logic lab=b1}
C {lab_pin.sym} -580 590 0 1 {name=l81 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 560 0 1 {name=l82 sig_type=std_logic lab=vss}
C {capa.sym} -400 500 0 0 {name=Cw1 value=\{wire_cap\}}
C {lab_pin.sym} -400 470 0 1 {name=l83 sig_type=std_logic lab=y1}
C {lab_pin.sym} -400 530 0 1 {name=l84 sig_type=std_logic lab=vss}
C {pfet.sym} -600 640 0 0 {name=Nip2 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -580 610 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 640 0 1 {name=l86 sig_type=std_logic lab=b2}
C {lab_pin.sym} -580 670 0 1 {name=l87 sig_type=std_logic lab=y2}
C {lab_pin.sym} -580 640 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {nfet.sym} -600 760 0 0 {name=Nin2 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -580 730 0 1 {name=l89 sig_type=std_logic lab=y2}
C {lab_pin.sym} -620 760 0 1 {name=l90 sig_type=std_logic lab=b2}
C {lab_pin.sym} -580 790 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} -580 760 0 1 {name=l92 sig_type=std_logic lab=vss}
C {capa.sym} -400 700 0 0 {name=Cw2 value=\{wire_cap\}}
C {lab_pin.sym} -400 670 0 1 {name=l93 sig_type=std_logic lab=y2}
C {lab_pin.sym} -400 730 0 1 {name=l94 sig_type=std_logic lab=vss}
