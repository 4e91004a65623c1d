Share pulse ends past the half period at ss
===========================================

The pulse generator bench at ss (0.665 V, 125 °C) reports pulse_gen_ok = 0.
Every pulse comes in the right half with the right switch, but the share
pulses (upx, dn) end 1.6 to 4.3 ps after the half period that holds them:
they open 196 to 198 ps after their edge and are 55 to 57 ps wide (pulse
generator bench, ss, schematic). The same bench with the single-device
precharge switches gives the same share pulses and the same verdict, so the
guarded precharge switches did not cause it. The shares moved to 10 to 14
tau when the windows moved two elements later, and at ss the gates add
about 35 ps to the 219 ps at which the window closes.

The overrun does the pump no harm, since the next precharge opens five
element delays after the next edge and only a share moves vtune. It does
break the bench's rule that a pulse ends inside its own half period, and
the pulse windows have been left as they are. Moving the share window to 9
to 13 tau, or speeding the gates that form it, would bring it back.

The larger precharge switches load ``up_b`` and ``dnx`` with 12 and 9 fins
where they had 3 and 2. At ss this moved the precharge opening from 111 to
115 ps after the edge, widened the precharge pulses from 56.5 to 59.5 ps to
59.5 to 64.2 ps, and cut the least gap between precharge and share from 17.1
to 13.4 ps, against the half tau (7.8 ps) that the bench asks for.
