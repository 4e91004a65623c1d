v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector flip-flop: rising edge, no reset, centred aperture} -300 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=clk}
C {opin.sym} -300 -120 0 0 {name=p3 lab=q}
C {opin.sym} -300 -80 0 0 {name=p4 lab=qb}
C {iopin.sym} -300 -40 0 1 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 1 {name=p6 lab=vss}
C {pfet.sym} 0 -120 0 0 {name=Npd0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 -120 0 0 {name=l1 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 -150 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -90 0 1 {name=l4 sig_type=std_logic lab=d1}
T {d input: one standard gate load} 60 -80 0 0 0.15 0.15 {}
C {nfet.sym} 0 40 0 0 {name=Nnd0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 40 0 0 {name=l5 sig_type=std_logic lab=d}
C {lab_pin.sym} 20 10 0 1 {name=l6 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 40 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 70 0 1 {name=l8 sig_type=std_logic lab=vss}
C {pfet.sym} 0 200 0 0 {name=Npd1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 170 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l12 sig_type=std_logic lab=d2}
T {same first two stages as the clock path} 60 240 0 0 0.15 0.15 {}
C {nfet.sym} 0 360 0 0 {name=Nnd1 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} -20 360 0 0 {name=l13 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 330 0 1 {name=l14 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 360 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 390 0 1 {name=l16 sig_type=std_logic lab=vss}
C {pfet.sym} 260 -120 0 0 {name=Npd2 model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 240 -120 0 0 {name=l17 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 -150 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -120 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -90 0 1 {name=l20 sig_type=std_logic lab=db}
T {3 fins: sharp data edge into the pass gate} 320 -80 0 0 0.15 0.15 {}
C {nfet.sym} 260 40 0 0 {name=Nnd2 model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 240 40 0 0 {name=l21 sig_type=std_logic lab=d2}
C {lab_pin.sym} 280 10 0 1 {name=l22 sig_type=std_logic lab=db}
C {lab_pin.sym} 280 40 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 70 0 1 {name=l24 sig_type=std_logic lab=vss}
C {pfet.sym} 260 200 0 0 {name=Npc0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 200 0 0 {name=l25 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 170 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 200 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 230 0 1 {name=l28 sig_type=std_logic lab=c1}
T {clock input: one standard gate load} 320 240 0 0 0.15 0.15 {}
C {nfet.sym} 260 360 0 0 {name=Nnc0 model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 240 360 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 280 330 0 1 {name=l30 sig_type=std_logic lab=c1}
C {lab_pin.sym} 280 360 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 390 0 1 {name=l32 sig_type=std_logic lab=vss}
C {pfet.sym} 520 -120 0 0 {name=Npc1 model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 -120 0 0 {name=l33 sig_type=std_logic lab=c1}
C {lab_pin.sym} 540 -150 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -120 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -90 0 1 {name=l36 sig_type=std_logic lab=c2}
T {1 fin, loaded by the trim gate: delays the clock by the master write time} 580 -80 0 0 0.15 0.15 {}
C {nfet.sym} 520 40 0 0 {name=Nnc1 model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 40 0 0 {name=l37 sig_type=std_logic lab=c1}
C {lab_pin.sym} 540 10 0 1 {name=l38 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 40 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 70 0 1 {name=l40 sig_type=std_logic lab=vss}
C {pfet.sym} 520 200 0 0 {name=Npct model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 200 0 0 {name=l41 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 170 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 200 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 230 0 1 {name=l44 sig_type=std_logic lab=ctrim}
T {aperture trim load, output unused} 580 240 0 0 0.15 0.15 {}
C {nfet.sym} 520 360 0 0 {name=Nnct model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 360 0 0 {name=l45 sig_type=std_logic lab=c2}
C {lab_pin.sym} 540 330 0 1 {name=l46 sig_type=std_logic lab=ctrim}
C {lab_pin.sym} 540 360 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 390 0 1 {name=l48 sig_type=std_logic lab=vss}
C {pfet.sym} 780 -120 0 0 {name=Npc2 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 760 -120 0 0 {name=l49 sig_type=std_logic lab=c2}
C {lab_pin.sym} 800 -150 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -120 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 -90 0 1 {name=l52 sig_type=std_logic lab=cn}
T {4 fins: sharp falling cn closes the master} 840 -80 0 0 0.15 0.15 {}
C {nfet.sym} 780 40 0 0 {name=Nnc2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 760 40 0 0 {name=l53 sig_type=std_logic lab=c2}
C {lab_pin.sym} 800 10 0 1 {name=l54 sig_type=std_logic lab=cn}
C {lab_pin.sym} 800 40 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 70 0 1 {name=l56 sig_type=std_logic lab=vss}
C {pfet.sym} 780 200 0 0 {name=Npcp model=pmos_lvt l=20n nfin=5}
C {lab_pin.sym} 760 200 0 0 {name=l57 sig_type=std_logic lab=cn}
C {lab_pin.sym} 800 170 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 200 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 230 0 1 {name=l60 sig_type=std_logic lab=cp}
T {5 fins: its load on cn is part of the aperture trim} 840 240 0 0 0.15 0.15 {}
C {nfet.sym} 780 360 0 0 {name=Nncp model=nmos_lvt l=20n nfin=5}
C {lab_pin.sym} 760 360 0 0 {name=l61 sig_type=std_logic lab=cn}
C {lab_pin.sym} 800 330 0 1 {name=l62 sig_type=std_logic lab=cp}
C {lab_pin.sym} 800 360 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 390 0 1 {name=l64 sig_type=std_logic lab=vss}
C {nfet.sym} 1040 -120 0 0 {name=Nnmt model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 -120 0 0 {name=l65 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1060 -150 0 1 {name=l66 sig_type=std_logic lab=m}
C {lab_pin.sym} 1060 -120 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 -90 0 1 {name=l68 sig_type=std_logic lab=db}
T {2 fins: fast master write} 1100 -80 0 0 0.15 0.15 {}
C {pfet.sym} 1040 40 0 0 {name=Npmt model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 40 0 0 {name=l69 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1060 10 0 1 {name=l70 sig_type=std_logic lab=db}
C {lab_pin.sym} 1060 40 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 70 0 1 {name=l72 sig_type=std_logic lab=m}
C {pfet.sym} 1040 200 0 0 {name=Npm model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 200 0 0 {name=l73 sig_type=std_logic lab=m}
C {lab_pin.sym} 1060 170 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 200 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 230 0 1 {name=l76 sig_type=std_logic lab=mb}
T {2 fins: regenerates with the keeper} 1100 240 0 0 0.15 0.15 {}
C {nfet.sym} 1040 360 0 0 {name=Nnm model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 360 0 0 {name=l77 sig_type=std_logic lab=m}
C {lab_pin.sym} 1060 330 0 1 {name=l78 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1060 360 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1060 390 0 1 {name=l80 sig_type=std_logic lab=vss}
C {pfet.sym} 1300 -120 0 0 {name=Npmk model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 -120 0 0 {name=l81 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1320 -150 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -120 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -90 0 1 {name=l84 sig_type=std_logic lab=mk}
T {keeper inverter, always driven: no stored charge carries the last decision} 1360 -80 0 0 0.15 0.15 {}
C {nfet.sym} 1300 40 0 0 {name=Nnmk model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 40 0 0 {name=l85 sig_type=std_logic lab=mb}
C {lab_pin.sym} 1320 10 0 1 {name=l86 sig_type=std_logic lab=mk}
C {lab_pin.sym} 1320 40 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 70 0 1 {name=l88 sig_type=std_logic lab=vss}
C {nfet.sym} 1300 200 0 0 {name=Nnmf model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 200 0 0 {name=l89 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1320 170 0 1 {name=l90 sig_type=std_logic lab=m}
C {lab_pin.sym} 1320 200 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 230 0 1 {name=l92 sig_type=std_logic lab=mk}
T {1 fin: off while the master is written} 1360 240 0 0 0.15 0.15 {}
C {pfet.sym} 1300 360 0 0 {name=Npmf model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1280 360 0 0 {name=l93 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1320 330 0 1 {name=l94 sig_type=std_logic lab=mk}
C {lab_pin.sym} 1320 360 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 390 0 1 {name=l96 sig_type=std_logic lab=m}
C {pfet.sym} 1560 -120 0 0 {name=Npmo model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1540 -120 0 0 {name=l97 sig_type=std_logic lab=m}
C {lab_pin.sym} 1580 -150 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -120 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 -90 0 1 {name=l100 sig_type=std_logic lab=mo}
T {1 fin: isolates the master from the charge of the slave} 1620 -80 0 0 0.15 0.15 {}
C {nfet.sym} 1560 40 0 0 {name=Nnmo model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1540 40 0 0 {name=l101 sig_type=std_logic lab=m}
C {lab_pin.sym} 1580 10 0 1 {name=l102 sig_type=std_logic lab=mo}
C {lab_pin.sym} 1580 40 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 70 0 1 {name=l104 sig_type=std_logic lab=vss}
C {nfet.sym} 1560 200 0 0 {name=Nnst model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1540 200 0 0 {name=l105 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1580 170 0 1 {name=l106 sig_type=std_logic lab=s}
C {lab_pin.sym} 1580 200 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 230 0 1 {name=l108 sig_type=std_logic lab=mo}
C {pfet.sym} 1560 360 0 0 {name=Npst model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1540 360 0 0 {name=l109 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1580 330 0 1 {name=l110 sig_type=std_logic lab=mo}
C {lab_pin.sym} 1580 360 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 390 0 1 {name=l112 sig_type=std_logic lab=s}
C {pfet.sym} 1820 -120 0 0 {name=Nps model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1800 -120 0 0 {name=l113 sig_type=std_logic lab=s}
C {lab_pin.sym} 1840 -150 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -120 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 -90 0 1 {name=l116 sig_type=std_logic lab=sb}
C {nfet.sym} 1820 40 0 0 {name=Nns model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1800 40 0 0 {name=l117 sig_type=std_logic lab=s}
C {lab_pin.sym} 1840 10 0 1 {name=l118 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1840 40 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1840 70 0 1 {name=l120 sig_type=std_logic lab=vss}
C {pfet.sym} 1820 200 0 0 {name=Npsfa model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1800 200 0 0 {name=l121 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1840 170 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 200 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 230 0 1 {name=l124 sig_type=std_logic lab=sfp}
C {pfet.sym} 1820 360 0 0 {name=Npsfe model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1800 360 0 0 {name=l125 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1840 330 0 1 {name=l126 sig_type=std_logic lab=sfp}
C {lab_pin.sym} 1840 360 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 390 0 1 {name=l128 sig_type=std_logic lab=s}
C {nfet.sym} 2080 -120 0 0 {name=Nnsfe model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 -120 0 0 {name=l129 sig_type=std_logic lab=cn}
C {lab_pin.sym} 2100 -150 0 1 {name=l130 sig_type=std_logic lab=s}
C {lab_pin.sym} 2100 -120 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 -90 0 1 {name=l132 sig_type=std_logic lab=sfn}
C {nfet.sym} 2080 40 0 0 {name=Nnsfa model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2060 40 0 0 {name=l133 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2100 10 0 1 {name=l134 sig_type=std_logic lab=sfn}
C {lab_pin.sym} 2100 40 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 70 0 1 {name=l136 sig_type=std_logic lab=vss}
C {pfet.sym} 2080 200 0 0 {name=Npq model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2060 200 0 0 {name=l137 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2100 170 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 200 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 230 0 1 {name=l140 sig_type=std_logic lab=q}
T {outputs 3 fins: next stage and wire} 2140 240 0 0 0.15 0.15 {}
C {nfet.sym} 2080 360 0 0 {name=Nnq model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2060 360 0 0 {name=l141 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2100 330 0 1 {name=l142 sig_type=std_logic lab=q}
C {lab_pin.sym} 2100 360 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2100 390 0 1 {name=l144 sig_type=std_logic lab=vss}
C {pfet.sym} 2340 -120 0 0 {name=Npqb model=pmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2320 -120 0 0 {name=l145 sig_type=std_logic lab=s}
C {lab_pin.sym} 2360 -150 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 -120 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2360 -90 0 1 {name=l148 sig_type=std_logic lab=qb}
C {nfet.sym} 2340 40 0 0 {name=Nnqb model=nmos_lvt l=20n nfin=3}
C {lab_pin.sym} 2320 40 0 0 {name=l149 sig_type=std_logic lab=s}
C {lab_pin.sym} 2360 10 0 1 {name=l150 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2360 40 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2360 70 0 1 {name=l152 sig_type=std_logic lab=vss}
C {capa.sym} -300 760 0 0 {name=C1 m=1 value=\{wire_cap\}}
C {lab_pin.sym} -300 730 0 0 {name=l153 sig_type=std_logic lab=d1}
C {lab_pin.sym} -300 790 0 0 {name=l154 sig_type=std_logic lab=vss}
C {capa.sym} -220 760 0 0 {name=C2 m=1 value=\{wire_cap\}}
C {lab_pin.sym} -220 730 0 0 {name=l155 sig_type=std_logic lab=d2}
C {lab_pin.sym} -220 790 0 0 {name=l156 sig_type=std_logic lab=vss}
C {capa.sym} -140 760 0 0 {name=C3 m=1 value=\{wire_cap\}}
C {lab_pin.sym} -140 730 0 0 {name=l157 sig_type=std_logic lab=db}
C {lab_pin.sym} -140 790 0 0 {name=l158 sig_type=std_logic lab=vss}
C {capa.sym} -60 760 0 0 {name=C4 m=1 value=\{wire_cap\}}
C {lab_pin.sym} -60 730 0 0 {name=l159 sig_type=std_logic lab=c1}
C {lab_pin.sym} -60 790 0 0 {name=l160 sig_type=std_logic lab=vss}
C {capa.sym} 20 760 0 0 {name=C5 m=1 value=\{wire_cap\}}
C {lab_pin.sym} 20 730 0 0 {name=l161 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 790 0 0 {name=l162 sig_type=std_logic lab=vss}
C {capa.sym} 100 760 0 0 {name=C6 m=1 value=\{wire_cap\}}
C {lab_pin.sym} 100 730 0 0 {name=l163 sig_type=std_logic lab=ctrim}
C {lab_pin.sym} 100 790 0 0 {name=l164 sig_type=std_logic lab=vss}
C {capa.sym} 180 760 0 0 {name=C7 m=1 value=\{wire_cap\}}
C {lab_pin.sym} 180 730 0 0 {name=l165 sig_type=std_logic lab=cn}
C {lab_pin.sym} 180 790 0 0 {name=l166 sig_type=std_logic lab=vss}
C {capa.sym} 260 760 0 0 {name=C8 m=1 value=\{wire_cap\}}
C {lab_pin.sym} 260 730 0 0 {name=l167 sig_type=std_logic lab=cp}
C {lab_pin.sym} 260 790 0 0 {name=l168 sig_type=std_logic lab=vss}
C {capa.sym} 340 760 0 0 {name=C9 m=1 value=\{wire_cap\}}
C {lab_pin.sym} 340 730 0 0 {name=l169 sig_type=std_logic lab=m}
C {lab_pin.sym} 340 790 0 0 {name=l170 sig_type=std_logic lab=vss}
C {capa.sym} 420 760 0 0 {name=C10 m=1 value=\{wire_cap\}}
C {lab_pin.sym} 420 730 0 0 {name=l171 sig_type=std_logic lab=mb}
C {lab_pin.sym} 420 790 0 0 {name=l172 sig_type=std_logic lab=vss}
C {capa.sym} 500 760 0 0 {name=C11 m=1 value=\{wire_cap\}}
C {lab_pin.sym} 500 730 0 0 {name=l173 sig_type=std_logic lab=mk}
C {lab_pin.sym} 500 790 0 0 {name=l174 sig_type=std_logic lab=vss}
C {capa.sym} 580 760 0 0 {name=C12 m=1 value=\{wire_cap\}}
C {lab_pin.sym} 580 730 0 0 {name=l175 sig_type=std_logic lab=mo}
C {lab_pin.sym} 580 790 0 0 {name=l176 sig_type=std_logic lab=vss}
C {capa.sym} 660 760 0 0 {name=C13 m=1 value=\{wire_cap\}}
C {lab_pin.sym} 660 730 0 0 {name=l177 sig_type=std_logic lab=s}
C {lab_pin.sym} 660 790 0 0 {name=l178 sig_type=std_logic lab=vss}
C {capa.sym} 740 760 0 0 {name=C14 m=1 value=\{wire_cap\}}
C {lab_pin.sym} 740 730 0 0 {name=l179 sig_type=std_logic lab=sb}
C {lab_pin.sym} 740 790 0 0 {name=l180 sig_type=std_logic lab=vss}
C {capa.sym} 820 760 0 0 {name=C15 m=1 value=\{wire_cap\}}
C {lab_pin.sym} 820 730 0 0 {name=l181 sig_type=std_logic lab=sfp}
C {lab_pin.sym} 820 790 0 0 {name=l182 sig_type=std_logic lab=vss}
C {capa.sym} 900 760 0 0 {name=C16 m=1 value=\{wire_cap\}}
C {lab_pin.sym} 900 730 0 0 {name=l183 sig_type=std_logic lab=sfn}
C {lab_pin.sym} 900 790 0 0 {name=l184 sig_type=std_logic lab=vss}
T {wire load of each internal net} -300 820 0 0 0.2 0.2 {}
T {Data and clock both pass three inverters before the master pass gate.} -300 860 0 0 0.2 0.2 {}
T {The slow 1-fin clock stage makes up for the time the data needs to write the master,} -300 890 0 0 0.2 0.2 {}
T {so the flip point stays within 0.3 ps of zero at tt, ss and ff (digital bench, bbpd_offset_ps).} -300 920 0 0 0.2 0.2 {}
T {The master keeps no charge from the last decision, and the slave loads it only through mo,} -300 950 0 0 0.2 0.2 {}
T {so the flip point hardly depends on the previous output.} -300 980 0 0 0.2 0.2 {}
