# Sensitivity runs stopping with a timestep too small

The sensitivity deck holds three analog tops: the ΔC pair and two reference tops that give
C_node (doc/notes/sensitivity-node-capacitance.md). In the CI run of commit bf60440, its twelve runs in
signoff/slitau.toml, where the buffer, the ladder array and the core are all extractions, ran
through. In signoff/slitau_core.toml, where only the core is extracted and the buffer and ladders
are schematics, five of the twelve gave no figure: three at typ stopped with "timestep too small"
at 25 ns, the first logic edge, one at slow at 11.065 µs (trouble with node vdda#branch), and one
at typ was still running after signoff's 30 minutes. The runs at fast also printed a singular
matrix warning at the operating point for the pull-up stack node of the differential XOR in one
of the reference tops, although they ran through. The typ case at dc = 250 fF repeated the stop
at 25 ns in a run of its own. Other simulations of ours shared the machine during the CI run,
which may explain the run that ran out of time.

The schematics carry no wire capacitance since they were drawn, so in that configuration several
nodes of the three buffers and of the XOR stacks have only device capacitance, and three tops
switching on one logic edge left the solver with a nearly singular matrix. We did not find which
node.

Fix: the deck sets `rshunt=1e12`, a 1 TΩ conductance from every node to ground. It adds at most
1.3 pA to any node, far below every current that the row depends on (a 10 pF node charges at
about 1 µA). With it the typ case at dc = 250 fF ran through in the core configuration
(gain_error_pct −0.596 %), and the full `signoff run signoff/slitau_core.toml` and the twelve
sensitivity points of signoff/slitau.toml were run again with it (README).
