Element stages ahead of the line
================================

The reference buffer now ends in delay elements, so that element 1 of the
line sees the edge of a tap. The line input bench runs refbuf ahead of the
transistor line at a held band and vtune (0.35 V) and prints every element's
delay. With two stages and the old 9:7 output inverters, element 1 was
0.73 ps slower than elements 6 to 16 at tt (band 4), and the errors of
elements 1 to 4 read +0.73, -0.41, +0.25 and -0.14 ps. A third stage gave
-0.41, +0.24, -0.14 and +0.08 ps. Both miss the 0.3 ps that elements 1 and 2
are allowed.

The error alternates in sign and shrinks by about 0.6 an element. What an
element passes on is not the sharpness of its input edge but the offset
between the rise of one input and the fall of the other, because the strong
inverter of each side and the weak cross-coupled pair pull the output at
different times. Softening the inverter edge made it worse: with three stages,
element 1 read -0.61 ps with 6:4 output inverters and -0.71 ps with 3:2.
Four stages with 9:7 left +0.25 ps at tt, +0.46 ps at ss (band 2) and
+0.07 ps at ff (band 5), so the stages alone do not reach 0.3 ps at ss.

The fix works on both ends. The output inverters of the chain are 12:16,
whose rise crosses the other side's fall where stage 1 passes on the least
offset, and four stages follow them. At vtune 0.35 V element 1 is then within
0.004 ps of the rest at tt and 0.126 ps at ss. Only the inverters move with
the corner, so the residue at ss and ff is what the element stages leave of
the inverters' spread.

At the band and vtune of each corner's cycles run the same bench reads
element 1 at +0.025 ps (tt, band 4, 0.221 V), +0.131 ps (ss, band 2, 0.332 V)
and -0.280 ps (ff, band 5, 0.158 V), so ff at the low end of vtune keeps only
0.02 ps of margin. Output inverters of 12:14 split the residue more evenly
(+0.212 ps at ss and -0.223 ps at ff at the same points). They were not taken
because the cycles runs had been made with 12:16. A fifth stage would scale
every residue by about -0.6 at the cost of 46 more transistors.
