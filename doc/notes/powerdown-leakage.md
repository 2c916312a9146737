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
