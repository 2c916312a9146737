# Ladder array layout: first-run faults

The array is drawn by layout/slitau_ladders.tcl from one unit that the kit's rhigh generator
makes (w = 1.5 µm, l = 23.905 µm, bar 0, no guard ring, no head vias), placed 126 times with
ten dummies. Three things broke on the way to a clean DRC.

Magic writes rhigh without nSD (7/0) and EXTBlock (111/0). Without them the kit's DRC deck does
not see an rhigh resistor, and Magic's own GDS reader turns the body into nothing, so a GDS
read back has an open where each unit should be. We now write the unit's GDS once, add both
layers over its pSD with KLayout (`klayout -b`), and read the unit back into Magic with
`gds readonly true`. Every GDS that Magic writes from the array, ours and the one that signoff
writes from the .mag, then copies the marked unit as it is, and the extraction still finds
`rhigh l=23.91u w=1.5u` in every unit. The bodies sit 0.8 µm apart so that the pSD of
neighbouring units never merges in the parent, where the unit's own nSD could not follow it
(rule Rhi.b wants the two identical).

The first DRC run failed M2.d (metal2 area 0.144 µm²) nine times, on the metal2 pads of the via
stacks from metal1 to metal3 at the pins and at the taps of metal1 straps. Those pads were
0.3 µm square (0.09 µm²). The intermediate pads of a stack are now 0.4 µm square.

Moving the strap lines apart (see the note on the ladder capacitance) put the near line 0.45 µm
off the heads, and DRC then failed M2.b 40 times: where the near line is metal2, the 0.3 µm
metal2 pad of a head via left a 0.2 µm notch against the 0.21 µm rule. The near line now lies
0.6 µm off the heads and the far line 1.15 µm.
