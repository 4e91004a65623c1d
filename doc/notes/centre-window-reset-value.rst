Narrowed centre window left two checks at the old value
=======================================================

The centre window's reset value went from 0.30 to 0.70 of full scale to
0.30 to 0.55, where every pump step stays within 0.08 to 0.35 ps. Two checks
still held the old value. In the Icarus bench one re-centring case drove the
duty estimate to 0.56 and expected fast mode to end in band 2, which the new
window moves one band further, so the case now feeds fewer up decisions. In
the CI run of the logic bench, the DUTY_WINDOW read-back expected 0xB34D6080
and read 0x8D4D6080, the one failed check of that run. The expected value
now follows the new reset value, and the logic bench alone at tt then read
36 checks with no failure. The model bench's 10 ps steps at the ends of the
centre window had the old window written into the code, and now read it from
the logic source as the band choice of the benches does.
