# Excitation buffer layout: two first-run faults

The buffer is drawn by layout/slitau_exbuf.tcl as one cell, NMOS over the vss rail and PMOS
under the vdd rail, with five metal2 tracks between the rows and the ex output on a 1 µm metal4
bar at the right edge. Two things broke in the first runs of the script.

The vdd and vss labels were first placed at the middle of their metal1 rails. Magic moved both
onto the tap contacts under the rails (nsubdiffcont and psubdiffcont), because the rails carry a
row of contacts over almost their whole length. We now label both rails 0.2 µm from the left end,
where the contact row has not started, so the labels stay on metal1.

The first DRC run (`signoff run signoff/slitau_exbuf.toml --only drc,lvs,pex`) failed M3.b once.
The ex track joins the metal4 bar through two via stacks, and with their centres 0.6 µm apart the
0.4 µm metal3 pads of the stacks left a 0.2 µm gap against the 0.21 µm rule. The stacks now sit
0.7 µm apart, and DRC, LVS and extraction pass.
