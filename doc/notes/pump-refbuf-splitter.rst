Reference splitter with a pass gate
===================================

The first reference buffer split the clock the usual way: one path of three
inverters and one path with a pass gate in place of the first inverter, with
weak cross-coupled pairs between the paths, all on 2:2-fin input stages. At tt
the ref duty cycle came out at 50.7 % (3.5 ps of the 500 ps period) and the
crossing skew between ref and refx at 0.31 ps (refbuf bench, tt, 20 ps input
ramp).

Most of the duty error came from the input. A 2:2-fin inverter has its
threshold 7 to 18 mV below mid-supply over the corners, and the split node
carried the pass gate and the complement path, so its rising edge took 17 ps
against 13 ps falling. The skew came from the pass gate, whose rise and fall
delays differ from those of the inverter it stands for. Trimming the output
stages brought both crossings under 0.1 ps at tt, but only by balancing one
imbalance against another.

The buffer now has two identical chains of three 3:2 inverters, one from the
input inverter and one from the split inverter after it, so both outputs see
the same kind of stages. Cross-coupled pairs at every stage pull out the
one-inverter lead of the ref chain. The worst crossing skew is 0.09 ps and
the pair's duty error 0.16 ps over tt, ss and ff (refbuf figures of the pump
bench at each corner).
