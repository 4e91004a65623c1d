v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -50 -20 50 20 {}
L 4 -70 0 -50 0 {}
B 5 -72.5 -2.5 -67.5 2.5 {name=in dir=in}
T {in} -47 -6 0 0 0.15 0.15 {}
L 4 50 0 70 0 {}
B 5 67.5 -2.5 72.5 2.5 {name=phase dir=out}
T {phase} 47 -6 0 1 0.15 0.15 {}
L 4 -30 -40 -30 -20 {}
B 5 -32.5 -42.5 -27.5 -37.5 {name=vdd dir=inout}
L 4 -30 20 -30 40 {}
B 5 -32.5 37.5 -27.5 42.5 {name=vss dir=inout}
T {@name} -50 -60 0 0 0.2 0.2 {}
T {@symname} -50 45 0 0 0.2 0.2 {}
