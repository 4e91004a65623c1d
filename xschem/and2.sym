v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
P 4 5 -30 -30 30 -30 30 30 -30 30 -30 -30 {}
L 4 -50 -10 -30 -10 {}
T {a} -25 -16 0 0 0.15 0.15 {}
L 4 -50 10 -30 10 {}
T {b} -25 4 0 0 0.15 0.15 {}
L 4 30 0 50 0 {}
T {y} 25 -6 0 1 0.15 0.15 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
B 5 -52.5 -12.5 -47.5 -7.5 {name=a dir=in}
B 5 -52.5 7.5 -47.5 12.5 {name=b dir=in}
B 5 47.5 -2.5 52.5 2.5 {name=y dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} -25 15 0 0 0.15 0.15 {}
T {@name} 32 -48 0 0 0.2 0.2 {}
