# Ladder array capacitance against its budget

The block budget allows 360 fF of distributed capacitance a branch on the extraction, taps and
straps included. The ladder bench (every terminal of one branch on one AC node, the other branch
grounded, 1 MHz) gives 292.75 fF on the schematic at typ. The first drawn array, three rows of
21 units a branch, gave 379.8 fF on its extraction (385.8 fF in its very first form) and missed
the budget by about 20 fF. The array now drawn, two rows with the taps along the bottom edge,
gives 353.3 fF (see Attempts).

Most of the extra 87 fF comes from the units themselves and the straps between them. Magic
extracts 0.24 fF from each generated head to the substrate and 0.05 fF from each head to its own
body, which becomes a floating node in the extraction, so the 126 heads of a branch cost about
37 fF before any wire. The kit's model already counts part of the head area, so some of this is
counted twice, but it is what signoff simulates. In the extracted netlist of the three-row
layout at typ, the nets of branch A carry 49 fF to vss, 23 fF to branch B and 16 fF to the
floating bodies. Each of the five tap lines, which run on metal3 from the strap rows down to
the bottom edge, carries 4 to 5 fF.

A strap of A must pass over a head of B, and the reverse, because the units alternate. In the
first layout both straps of a row side lay on one line, metal1 above metal2. We then gave each
branch its own line, 0.55 µm apart, with the near line 0.6 µm off the heads, and start the tap
lines of A and B two columns apart. That took the figure from 385.8 to 379.8 fF. Other trials,
each against the layout of its time at typ, changed little. Straps on metal2 and metal3 or on
metal3 and metal4 added 1.4 and 3.5 fF, and straps on metal1 and metal3 with the taps on metal4
saved 2.0 fF but were not taken. Tap lines on metal5 saved 0.8 fF. A unit pitch of 3.0 µm added
7 fF (longer straps), and 2.0 µm saved 2 fF but would bring the pSD of neighbouring units
closer than the 0.37 µm that Magic merges in the parent (not run through DRC). The line near
B's heads couples less as it moves away (0.23 fF at 0.45 µm, 0.12 fF at 0.7 µm for one strap in
a four-unit test cell), but its stubs then grow, and the sum is lowest near 0.7 µm.

What was left was a string order that keeps the taps t2 to t5 in the bottom row, next to
their pins, worth roughly 15 fF. The plain serpentine can't do it: the top row has
21 cells a branch, and a row that holds neither end of the string is entered from below and left
downward in runs of even length, so with 21 cells it must hold t0 or t6. Putting t0 there moves
the sense node away from the core. A two-row array, or rows of an even number of units, would
lift that restriction.

## Attempts

Removing the five tap lines from the three-row array, with the straps left as they were,
gave 362.5 fF at typ. The tap lines cost about 17 fF, so moving the taps alone could not
reach 360 fF, and the straps had to go down as well.

The array now has two rows of 33 slots a branch. Pair p holds units 2p-1 and 2p and sits in
the top row for odd p and in the bottom row for even p, each pair one slot to the right of
the last. Unit 0 stands alone at the bottom left with t0 under it. Every pair is strapped on
the outer side of its row, and the string crosses the channel between the rows on a straight
metal1 jumper at every second unit, so only half the units need a strap that passes a head of
the other branch. A pair in the bottom row is strapped underneath at the boundary after its
first unit, and that unit is always 3 modulo 4. The tap boundaries 31, 47, 55 and 59 are
all 3 modulo 4, so t1 to t4 come off straps under the bottom row. t5 (after unit 61) is
not, so the last two pairs share the bottom row with a strap in the channel between them. Each
tap line then runs only from its strap to the pin, about 1 µm. The ex end of unit 62 leaves
at the top head, and t6 runs along the channel to the right edge on metal3. Three slots at
the right of the top row take dummies, so that row ends in seven.

| Layout | Size (µm) | cap_a_ff typ / slow / fast | cap_b_ff typ / slow / fast | Linearity typ / slow / fast (%) |
|---|---|---|---|---|
| Three rows of 21 | 104.6 x 82.8 | 379.8 / 378.8 / 380.5 | 380.0 / 378.9 / 380.6 | not rerun |
| Two rows, pairs alternating | 160.4 x 56.1 | 353.7 / 352.8 / 354.3 | 353.8 / 352.8 / 354.4 | 0.021 / 0.033 / 0.018 |
| Same, t6 lines 1.4 µm apart | 160.4 x 56.1 | 353.3 / 352.3 / 353.9 | 353.3 / 352.3 / 353.9 | 0.021 / 0.033 / 0.018 |

Both two-row layouts passed `signoff run signoff/slitau_ladders.toml` (DRC, LVS, extraction,
linearity and the planted unit fault). The capacitance is the ladder bench on the extraction.
In the first two-row layout the t6 lines ran 0.55 µm apart and carried 0.8 fF to each other.
With A's line moved up to 2.0 µm off the heads they carry half of that, which is the layout
we keep. The first DRC run failed M3.b ten times, because the 0.3 µm metal3 pad of a tap via
on the far strap line came within 0.05 µm of the pin pad. The pins now sit 1.9 µm under the
heads.

In the kept layout a jumper net carries about 0.76 fF and a strap net about 1.13 fF. The nets of
A carry 41 fF to vss, 12 fF to branch B and 8 fF to the floating bodies, and most of the 41 fF
is the 0.24 fF of each head. Moving the strap lines from 0.5/1.05 µm to 0.9/1.45 µm off the
heads changed the figure by less than 0.4 fF. Straps on metal1 and metal3 with the taps on
metal4 saved 0.3 fF on A and nothing on B, so they were not taken.

The array is now about 2.9 times as wide as it is tall, and the taps are spread along the
160 µm bottom edge, t0 at the left and t1 at the middle. The core's wires to the taps will be
longer than with the three-row array, and they count on the sense nodes in the macro's own
extraction. A four-row array made of two such bands, folded at one end, was worked out but not
drawn. The part with taps holds units 31 to 62 and needs 18 slots, because of the jumper into its
first unit and the four-unit run at its end, while units 0 to 30 fill only 31 of the 36 slots
of the upper band. That leaves 9 dummy slots a branch, a jumper down the side between the bands
and a t0 line of about 55 µm down the edge, which we put at 5 to 8 fF, so it would land at or
just over 360 fF.
