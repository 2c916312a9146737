# Corner and mismatch runs

`make typ` shows the whole front end locking at typical. Two more targets repeat it where the
specification's ranges bite, and both run outside CI. `make corners` runs the lock bench in single
mode (diff = 0) with 2, 10 and 50 pF on both branches at typ, slow and fast, and prints every
conversion through `python3 -m slitau.pulses lock`, as `make typ` does. `make mc` runs the offset
bench's 30 fixed-seed mismatch samples (seeds 1 to 30) at typ and slow and prints each sample's
offset_pct. The 3σ figure is the one that signoff prints for the offset row. Both targets keep
going after a failed run and fail at the end, so every run's result is printed.

Every figure below simulates the extracted core, with the excitation buffer and the ladders as
schematics, and comes from `make corners JOBS=8` (folder build/corners) and `make mc JOBS=8`
(folder build/mc) on commit b01a7f5. Every run finished. Both targets, repeated in a fresh clone
of commit cbace0b, printed the same figures.

## Corners

The lock figures per sensor are the settle conversion, the final code and the fill of the last
of ten conversions.

| Sensor | typ (tt, 1.2 V, 27 C) | slow (ss, 1.08 V, −20 C, wcs) | fast (ff, 1.32 V, 85 C, bcs) |
|---|---|---|---|
| 2 pF | 4, code 38, 79.0 % | 3, code 34, 80.9 % | 2, code 48, 79.7 % |
| 10 pF | 2, code 13, 79.6 % | 2, code 11, 77.9 % | 2, code 16, 77.7 % |
| 50 pF | 1, code 3, 79.6 % | 1, code 2, 63.6 % | 2, code 4, 84.9 % |

At typ a 2 pF sensor goes from code 1 to 31, 37 and 39 (81.3 %) and then steps down to 38
(79.0 %). Its target at 39 is 38.4, inside the 0.625 dead band, so the step is the range logic's
fault on downward moves of that commit, whose band was 0.5. With the repaired logic
(doc/notes/range-logic-repairs.md) the same sensor holds code 39 from conversion 3 in the
signoff run of commit 23e9b43 (README); `make corners` has not been run again since. At slow a 50 pF sensor stays at code 2 with 63.6 % fill, because code 3 would clip near
95 %. The off-phase pulse after each ex fall stays between 1.2 and 2.5 ns (row off_phase_pulse,
at most 10 ns).

## Mismatch

| Corner | Samples with a figure | offset_pct range, % | σ printed by signoff, % | 3σ about the mean, % |
|---|---|---|---|---|
| typ | 30 of 30 | −0.983 to 0.675 | 0.419 | −1.28 to +1.23 |
| slow | 30 of 30 | −0.795 to 0.600 | 0.417 | −1.30 to +1.20 |

Both are well inside ±3 %. With the SPARSE solver, 16 of the 30 slow samples had lost their
operating point in an earlier run on the schematic. Both configurations now use KLU (design note
Operating points lost with the SPARSE solver).

The per-sample figures, in percent:

| Seeds | typ | slow |
|---|---|---|
| 1 to 5 | −0.294, 0.313, 0.274, 0.376, −0.590 | −0.593, 0.196, 0.478, 0.490, −0.551 |
| 6 to 10 | 0.156, −0.279, 0.006, 0.221, 0.094 | 0.198, −0.452, −0.433, −0.197, 0.277 |
| 11 to 15 | −0.594, −0.109, 0.499, −0.476, 0.203 | −0.409, −0.080, 0.298, −0.342, 0.461 |
| 16 to 20 | −0.983, 0.569, −0.462, −0.240, 0.487 | −0.795, 0.531, 0.045, −0.127, 0.600 |
| 21 to 25 | 0.098, 0.675, 0.595, −0.092, −0.487 | −0.072, 0.352, 0.593, 0.197, −0.548 |
| 26 to 30 | −0.115, −0.381, 0.339, −0.393, −0.139 | −0.129, −0.525, −0.066, −0.598, −0.162 |
