# Comparator first-stage current at ff, 1.32 V and −20 C

The crossing with the most first-stage current, ff transistors at 1.32 V and −20 C with bcs
passives (fast_cold in benches/crossings.toml), had never been run. The comp bench prints a peak
first-stage current of 5.98 µA there, against the architecture's budget of 5 µA at fast and at
every crossing. At fast itself it is 4.64 µA. The peak is the crowbar current of the first
inverter at its trip point, and the cold ff devices carry the most of it.

## Attempt

The only knob that keeps the trip point is the strength of both first-stage devices together.
We scaled W/L of Mn1 and Mp1 down by 1.3 at the same gate area, so the matching and the input
capacitance stay where they are: Mn1 from 0.57/10.5 µm to 0.5/11.97 µm, Mp1 from 7.2/0.84 µm to
6.32/0.958 µm in two fingers. comp bench on the schematic (`signoff sim benches/crossings.toml
comp --corner fast_cold,fast,typ,slow`, the working tree on top of commit 9a63a7d):

| Figure | design | attempt |
|---|---|---|
| peak first-stage current at fast_cold, µA | 5.98 | 4.67 |
| peak first-stage current at fast, µA | 4.64 | 3.62 |
| trip point at typ / slow / fast, share of VDD | 0.6495 / 0.5802 / 0.7223 | 0.6507 / 0.5814 / 0.7235 |
| fixed delay at typ / slow / fast, ns | 13.0 / 17.5 / 11.7 | 15.1 / 19.6 / 13.8 |
| input capacitance at typ, fF | 111.9 | 111.8 |

The attempt meets the current budget and holds the trip point within 0.0012·VDD, but it
lengthens the fixed delay by about 2 ns at every corner, and the fixed delay already misses its
15 ns budget at slow (17.5 ns on the schematic, 23.8 ns in the extracted core). The fixed delay
sets most of the sensitivity error, while the peak current only matters for the supply's
transient load in the cold at fast supply. We therefore keep the design and list the current
budget as missed on the pending list with its figure. A different first stage, which the fixed
delay needs anyway, is the place to meet both. The attempt was not drawn, and no whole-circuit
row was run with it.
