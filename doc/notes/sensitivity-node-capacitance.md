# C_node of the sensitivity bench taken from the dC run itself

The sensitivity bench used to fit C_own from the two sense ramps of the dC run. With
C_A = 10 pF + dc/2 and C_B = 10 pF − dc/2, the fit takes the time difference of the two ramps
as dc alone, so dc/C_node came out equal to the ramps' own time ratio and the gain error could
only show what happens after the sense nodes. An asymmetry ahead of the comparators was
invisible: 10 fF more on sense_a than on sense_b gives a true error of about −4.6 % at −250 fF,
while the bench printed −0.59 %. The fit also read its reference level at B's own switching,
where B's kickback sits on the ramps, and gave C_own of 541.0 fF for +500 fF and 562.9 fF for
−500 fF at slow.

The bench now measures C_node of each branch apart from the dC. Two more analog tops run in the
same deck on the logic's exc and code bridges, one with 10 pF and one with 10.5 pF on both
branches, so they convert at exactly the main run's code. In each measured conversion both sense
nodes of a branch are timed from their own ex rise to 0.9 of the 10 pF top's trip voltage, which
they pass before the comparator moves, and C_node = 0.5 pF · t10 / (t10.5 − t10). C_own is the
mean of both branches less 12 pF. The old fit is still printed as c_own_fit_ff, with its level
moved to 0.9 of the trip voltage as well.

The first version placed the two extra tops on the main top's exc and code nets. Short runs of
that deck stopped at the first logic edge (25 ns) on a singular matrix, and a full run at typ
had not finished after 18 minutes of CPU. With a set of kit drivers of its own for each top, fed
from the same bridges, the deck ran through. The main top's nets then carry their usual load.

The extra tops cost run time. At slow with dc = 250 fF, on the schematics in the work tree at the time, the deck with
one top took 76.7 s of CPU (ngspice alone) and the deck with three tops 329 s (the whole
`signoff sim`), against the 60 s that the architecture allows a whole-circuit run. Both ran on
one thread while other runs shared the machine.
