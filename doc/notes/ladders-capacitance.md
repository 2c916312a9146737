# Ladder array capacitance over its budget

The block budget allows 360 fF of distributed capacitance a branch on the extraction, taps and
straps included. The ladder bench (every terminal of one branch on one AC node, the other branch
grounded, 1 MHz) gives 292.75 fF on the schematic at typ and 379.8 fF on the extracted array,
so the drawn array misses the budget by about 20 fF. The first layout gave 385.8 fF.

Most of the extra 87 fF comes from the units themselves and the straps between them. Magic
extracts 0.24 fF from each generated head to the substrate and 0.05 fF from each head to its own
body, which becomes a floating node in the extraction, so the 126 heads of a branch cost about
37 fF before any wire. The kit's model already counts part of the head area, so some of this is
counted twice, but it is what signoff simulates. In the extracted netlist of the present
layout at typ, the nets of branch A carry 49 fF to vss, 23 fF to branch B and 16 fF to the
floating bodies. Each of the five tap lines, which run on metal3 from the strap rows down to
the bottom edge, carries 4 to 5 fF.

A strap of A must pass over a head of B, and the reverse, because the units alternate. In the
first layout both straps of a row side lay on one line, metal1 above metal2. We now give each
branch its own line, 0.55 µm apart, with the near line 0.6 µm off the heads, and start the tap
lines of A and B two columns apart. That took the figure from 385.8 to 379.8 fF. Other trials,
each against the layout of its time at typ, changed little. Straps on metal2 and metal3 or on
metal3 and metal4 added 1.4 and 3.5 fF, and straps on metal1 and metal3 with the taps on metal4
saved 2.0 fF but were not taken. Tap lines on metal5 saved 0.8 fF. A unit pitch of 3.0 µm added
7 fF (longer straps), and 2.0 µm saved 2 fF but would bring the pSD of neighbouring units
closer than the 0.37 µm that Magic merges in the parent (not run through DRC). The line near
B's heads couples less as it moves away (0.23 fF at 0.45 µm, 0.12 fF at 0.7 µm for one strap in
a four-unit test cell), but its stubs then grow, and the sum is lowest near 0.7 µm.

What would still help is a string order that keeps the taps t2 to t5 in the bottom row, next to
their pins, which would save roughly 15 fF. The plain serpentine can't do it: the top row has
21 cells a branch, and a row that holds neither end of the string is entered from below and left
downward in runs of even length, so with 21 cells it must hold t0 or t6. Putting t0 there moves
the sense node away from the core. A two-row array, or rows of an even number of units, would
lift that restriction.
