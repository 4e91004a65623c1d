Pump step read inside the switch kick
=====================================

The first step check (transistor line, pulse_gen and pump, tt, band 3,
vtune near 0.27 V) read vtune 5 ps before each share and 15 ps after it. It
gave 1.63 mV for an up share and 0.07 mV for a down share, while vtune fell
by about 0.6 mV every half period of the down phase.

The share switches kick vtune as they open. Right after dn falls vtune sat
0.8 mV above where it settled, and it took about 60 ps to come back, so a
read 15 ps after the share caught the kick instead of the step. The up
shares read large for the same reason with the opposite sign of kick.

``damtap.top.share_steps`` now reads 20 ps before the switch turns on and
100 ps after it turns off, which still ends well before the next share half
a period later. The same run then gave 1.13 mV up and 0.60 mV down, and
moving the reads to 40 ps before and 150 ps after changes these by less
than 0.06 mV.
