# Limit cycle at the 31/32 carry with a 2 pF sensor at slow

The first whole-circuit run at slow left a 2 pF sensor toggling between codes 31 and 33 for all
ten conversions (fill 75.1 % and 85.5 %), so settle_conversions printed 99. Code 32, about 80 %,
was never chosen, because each step overshot the dead band.

The ladder then had its LSB segment at the sense end. At code 31 the MSB switch next to ex was
closed and the sense node saw one switch terminal. At code 33 the four switches between sense and
the MSB segment were closed, which merged four tap nodes (switch junctions, on-channel charge and
tap wire, about 60 fF each) into the sense node. That is several percent of a 4.3 pF node, and
the code-to-R step at the carry grew from 6.5 % to 14 %.

Fix: the MSB segment now sits at the sense end, and the core feeds code bit 5 to switch 0. Small
sensors run at codes of 32 and above, where no closed switch touches the sense node, and at the
other carries only one tap merges. The same run (lock, slow, csense = 2p, diff = 0) then locked
at code 34 with 80.8 % fill after 3 conversions.
