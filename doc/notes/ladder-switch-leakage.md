# Open ladder switch leaking above its budget at fast

The ladder-switch bench (benches/ladder_sw.sp) holds an open switch with its upper tap at VDD,
as ex is during the on-phase, and its lower tap at 0.65·VDD, near the trip point. At ff and 85 C
it passes 4.5 nA (at 1.08 V and at 1.32 V with wcs passives, `make crossings`), against a budget
of 1 nA. With the lower tap at ground, as at the start of an on-phase, it passes 89 to 100 nA.
The current flows through the 12 µm PMOS of the transmission gate, whose gate and source are
both at VDD while it is open. The NMOS of the same switch leaks only pA, because its source sits
above vss. The block file's first comment claimed pA for the whole switch, and now says this.

The leak runs in parallel with the open segment, so it adds to the charging current early in
each on-phase and shortens T_pw by a repeatable amount that the range logic takes up. Every row
that it could touch is met at fast: settle, linearity and sensitivity on the extracted core (see
the README). A longer PMOS does not help enough: on this kit the ratio of on-current at slow to
leakage at fast improves from 62 at 0.18 µm to 115 at 0.5 µm and then flattens, so a switch of the
same on-resistance would leak about half as much, not a quarter. A stacked PMOS pair with a
grounded middle node, or a gate driven below vss, would meet the budget, but each changes the
drawn switch slice. No attempt has been made yet. The miss is listed in signoff/pending.
