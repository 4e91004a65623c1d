v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -60 -30 60 30 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=inp dir=in}
T {inp} -57 -16 0 0 0.15 0.15 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=inn dir=in}
T {inn} -57 4 0 0 0.15 0.15 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=outp dir=out}
T {outp} 57 -16 0 1 0.15 0.15 {}
L 4 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=outn dir=out}
T {outn} 57 4 0 1 0.15 0.15 {}
L 4 -40 -50 -40 -30 {}
B 5 -42.5 -52.5 -37.5 -47.5 {name=vtune dir=in}
L 4 -40 30 -40 50 {}
B 5 -42.5 47.5 -37.5 52.5 {name=b0 dir=in}
L 4 -20 30 -20 50 {}
B 5 -22.5 47.5 -17.5 52.5 {name=b1 dir=in}
L 4 0 30 0 50 {}
B 5 -2.5 47.5 2.5 52.5 {name=b2 dir=in}
L 4 -20 -50 -20 -30 {}
B 5 -22.5 -52.5 -17.5 -47.5 {name=vdd dir=inout}
L 4 20 30 20 50 {}
B 5 17.5 47.5 22.5 52.5 {name=vss dir=inout}
T {@name} -60 -70 0 0 0.2 0.2 {}
T {@symname} -60 55 0 0 0.2 0.2 {}
