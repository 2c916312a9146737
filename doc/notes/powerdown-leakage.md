# Power-down current at the fast corner

The powerdown bench printed 257.5 nA at fast (ff, 1.32 V, 85 C) against 200 nA. Block by block,
with en low: excitation buffer 60 nA, each ladder-switch set 53 nA, each comparator 12 nA, each
XOR 22 nA.

Most of the ladder-switch current was gate current. After a disable the logic holds code 1, so
five switches per branch sat closed, and a closed 6 µm × 0.3 µm NMOS draws about 9 nA through
its oxide at ff and 85 C. The local bit inverters, with 1 µm PMOS at minimum length, added about
4 nA/µm of channel leakage.

Fix: each switch driver is now NOR(bit, not en), so every switch opens in power-down, and the
drivers use 0.15 µm NMOS at minimum length and 0.3 µm PMOS at 0.5 µm length. Note that on this
kit a longer channel leaks less for PMOS (0.33 against 4.3 nA/µm at 0.5 and 0.13 µm) but more for
NMOS (13 against 1.9 nA/µm), so NMOS stays at minimum length. The powerdown bench then printed
166 nA at fast. The excitation buffer's 8 µm output PMOS (about 34 nA) is the next candidate if
more margin is needed.

## Second pass, from 166 nA to 96 nA

We split the analog supply by block with en low (a scratch deck with one supply source per
block, at fast and at ff, 1.08 V, 85 C) and read each device's drain and gate current from an
operating point of the block alone:

| Block, fast | Before | After |
|---|---|---|
| excitation buffer | 59.7 nA | 19.5 nA |
| ladder switches, each branch | 7.7 nA | 7.7 nA |
| comparator, each | 12.4 nA | 9.2 nA |
| XOR, each of three | 22.3 nA | 14.3 nA |
| whole analog supply (powerdown bench) | 166.7 nA | 96.4 nA |

Almost all of it is subthreshold leakage of off devices with the full supply across them. On
this kit a PMOS at 0.18 µm leaks 1.28 nA/µm at ff and 85 C against 4.26 nA/µm at 0.13 µm, and
still gives 80 against 103 µA/µm at slow, so the leaking PMOS moved to 0.18 µm or 0.25 µm with
their width scaled for the same drive at slow. NMOS leaks least at minimum length, so the long
NMOS in the buffer's delay inverters went to minimum size and the delay now comes from their
long PMOS alone.

- Excitation buffer: the ex output PMOS (8 µm at 0.13 µm, 34 nA) is now 13 µm at 0.25 µm (6 nA).
  The delay NMOS at 1 µm length leaked 5.6 nA each or drew 1.8 nA of gate current. Break-before-
  make at fast went from 1.01 and 0.94 ns to 0.80 and 0.61 ns (budget 0.3 ns).
- XOR: the second-stage and pull-up PMOS moved to 0.18 µm. Halving the 2 µm first-stage NMOS as
  well would have saved 4 nA more per gate, but it pushed the width distortion at slow to
  −0.37 and +0.42 ns against its ±0.3 ns budget, so it stays at 2 µm.
- Comparator: the output PMOS moved to 0.18 µm. The second-stage PMOS stays at minimum length,
  because its gate loads the first-stage node, where every fF costs about 2 ns of fixed delay
  at slow. What remains is mostly gate current of the 6 µm² input PMOS.

At ss and −20 C the whole-circuit operating point with en low then needed more than the default
100 Newton iterations, although each change alone converged. The whole-circuit decks now set
itl1 = 1000 in benches/frontend.inc.
