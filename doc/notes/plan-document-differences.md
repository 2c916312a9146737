# Where the design differs from the plan documents

The Slitau architecture document and the tool notes are kept outside this project. The design
differs from them in these points, each for the reason given.

- Range logic section: codes are clamped to 1..63 there. The design clamps every updated code
  to 2..63 (a clip still halves the code, never below 1), because a 50 pF sensor at slow would
  otherwise stay at code 1 with half the on-time used.
- Range logic section: locked means the code did not change. The design also requires that the
  conversion did not clip.
- Benches and figures section: the lock judge there has two conditions. The extractor also
  requires a final fill of at least 60 % and that the code after the last conversion equals the
  final code.
- Benches and figures section: the linearity bench runs code 8 from 0.5 to 60 pF there. It runs
  code 4 with points placed from 10 % to 90 % of the on-time at each corner.
- Tool notes, ngspice section: the note on d_cosim's clock cost says nothing about its input
  queue (128 events by default, too few for long analog steps) or about the cut steps that a
  d_cosim delay shorter than the largest step causes (see cosim-timestep.md).
- Blocks table: the ladder-switch row gives one switch per segment. The switches now take en as
  well, so that every switch opens in power-down (see powerdown-leakage.md).
- Drawn macro section: the ladder array's schematic lists the units one device each "so LVS
  compares device by device". Netgen merges series resistors before it compares, so LVS of the
  array compares segment by segment. A unit wired into the other branch's string is still caught
  (the planted fault ladders_unit_crossed).
- Benches and figures section: C_node is measured "in the same deck run (alter and run again)".
  The sensitivity deck instead places two more analog tops in the same transient, on the same
  logic bridges, so that they convert at exactly the main run's codes (see
  sensitivity-node-capacitance.md). The cost is about 330 s of CPU a run.
- Tool notes, ngspice section: the loss of d_cosim outputs is put down to strobes collapsing and
  to rolled-back events. The traced cause in our runs is that a second output call within one
  code-model call cancels what the first posted (see cosim-lost-outputs.md).
- Modes section: the wrapper's output vector carries valid. The wrapper now carries valid_toggle,
  a level, because a one-cycle strobe can't reach the analog side.
- Blocks table: slitau_ladders is 160.4 µm × 56.1 µm in two rows, with its taps along the long
  bottom edge, so the macro's top will route the taps along 160 µm.
