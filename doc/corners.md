# Corner and mismatch runs

`make typ` shows the whole front end locking at typical. Two more targets repeat it where the
specification's ranges bite. `make corners` runs the lock bench in single mode (diff = 0) with 2,
10 and 50 pF on both branches at typ, slow and fast, and prints every conversion through
`python3 -m slitau.pulses lock`, as `make typ` does. `make mc` runs the offset bench's 30
fixed-seed mismatch samples (seeds 1 to 30) at typ and slow and prints each sample's offset_pct.
Both keep going after a failed run and fail at the end, so every run's result is printed.

The sign-off run itself holds the same runs: its lock row runs 2, 10 and 50 pF at typ, slow and
fast in both modes, and its offset row the same 30 seeds at typ and slow. The figures below are
taken from those runs in the CI run of commit 3efc31d (`bash .ci/run` in a fresh clone with an
empty HOME), whose `signoff run signoff/slitau.toml` ended SIGNOFF PASS. Its lock figures equal
those of the CI run of commit bf60440, since the lock deck did not change. `make corners` and
`make mc` were not run again as targets for this design; they run the same decks at the same
corners and seeds. Every figure simulates the three drawn leaves as their Magic extractions
(capacitance only): the excitation buffer, the ladder array and the core with the split-PMOS
ladder switches. The top's wiring between them carries estimated loads.

## Corners

Each cell gives the settle conversion, the final code and the fill of the last of ten
conversions, in single mode. Differential mode gave the same codes and fills in every case.

| Sensor | typ (tt, 1.2 V, 27 C) | slow (ss, 1.08 V, −20 C, wcs) | fast (ff, 1.32 V, 85 C, bcs) |
|---|---|---|---|
| 2 pF | 3, code 38, 80.2 % | 2, code 31, 79.3 % | 2, code 48, 80.5 % |
| 10 pF | 2, code 13, 81.2 % | 2, code 11, 79.1 % | 2, code 16, 78.9 % |
| 50 pF | 1, code 3, 80.2 % | 1, code 2, 63.9 % | 2, code 4, 85.7 % |

At typ a 2 pF sensor goes from code 1 to 27, 36 and 38 and holds there. At slow it holds code 31,
just below the 31/32 carry, at 79.3 % fill. At slow a 50 pF sensor stays at code 2 with 63.9 %
fill, because code 3 would clip. The longest pwm pulse outside the on-phases is 1.4 to 3.1 ns
(row off_phase_pulse, at most 10 ns).

## Mismatch

The offset deck now runs 5 conversions at reltol 5e-4, where it ran 7 at reltol 1e-4
(doc/notes/lock-run-cost.md). The figures below come from the CI run of commit 3efc31d. Against
the old deck's figures in the CI run of commit bf60440, no sample moved by more than
0.011 % at typ and 0.011 % at slow.

| Corner | Samples with a figure | offset_pct range, % | 3σ about the mean, printed by signoff, % |
|---|---|---|---|
| typ | 30 of 30 | −1.098 to 1.109 | −1.48 to +1.54 |
| slow | 30 of 30 | −0.906 to 0.896 | −1.49 to +1.55 |

Both are well inside ±3 %. The spread (1σ) grew from about 0.42 % in the runs of commit b01a7f5,
with schematic ladders and buffer, to about 0.50 %. The drawn array, the redrawn ladder switches
and the extracted buffer all changed between the two, and which of them moved it was not traced.

The per-sample figures, in percent:

| Seeds | typ | slow |
|---|---|---|
| 1 to 5 | −0.178, −0.567, 0.638, 0.412, −0.015 | 0.422, −0.876, 0.549, 0.317, 0.113 |
| 6 to 10 | 0.176, −0.580, −0.027, 0.237, −0.108 | 0.240, −0.464, −0.109, −0.244, 0.209 |
| 11 to 15 | −0.202, −0.263, 0.319, 0.470, −0.648 | −0.190, −0.538, 0.219, 0.012, −0.417 |
| 16 to 20 | 0.256, 0.331, −0.968, 0.263, 0.104 | 0.849, 0.589, −0.906, 0.469, 0.356 |
| 21 to 25 | −0.171, 0.311, 0.090, −0.586, 1.109 | −0.314, 0.331, −0.144, −0.433, 0.877 |
| 26 to 30 | −0.013, 0.753, 0.101, −1.098, 0.695 | −0.383, 0.351, −0.024, −0.836, 0.896 |
