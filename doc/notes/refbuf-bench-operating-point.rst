Operating point of the refbuf bench
===================================

The refbuf part of the pump bench failed at tt once refbuf carried its
element stages. ngspice reported a singular matrix at the internal nodes of
the band varactors of stages 2 and 4 while it searched the operating point,
and gmin stepping then went on, but the bench stops on any such message.

The band varactors have their source and drain on a node that only a 1-fin
inverter holds, and the gate on an output that the cross-coupled pair holds.
The line bench, the cycles run and the settling run never meet this, because
they all start from zero with ``uic``. The refbuf bench now does the same. Its
figures are taken after two reference periods, well after the supply and the
stages have settled.
