# Corner and mismatch runs

`make typ` shows the whole front end locking at typical. Two more targets repeat it where the
specification's ranges bite, and both run outside CI. `make corners` runs the lock bench in single
mode (diff = 0) with 2, 10 and 50 pF on both branches at typ, slow and fast, and prints every
conversion through `python3 -m slitau.pulses lock`, as `make typ` does. `make mc` runs the offset
bench's 30 fixed-seed mismatch samples (seeds 1 to 30) at typ and slow and prints each sample's
offset_pct. The 3σ figure is the one that signoff prints for the offset row. Both targets keep
going after a failed run and fail at the end, so every run's result is printed.

Every figure below comes from the schematic (no block was drawn in these runs), on the working
tree on top of commit 3d8abdd, and from runs made with `make corners JOBS=2` (folder
build/corners) and `make mc JOBS=4` (folder build/mc).

## Corners

The lock figures per sensor are the settle conversion, the final code and the fill of the last
of ten conversions.

| Sensor | typ (tt, 1.2 V, 27 C) | slow (ss, 1.08 V, −20 C, wcs) | fast (ff, 1.32 V, 85 C, bcs) |
|---|---|---|---|
| 2 pF | 3, code 39, 81.1 % | 3, code 34, 80.6 % | 2, code 48, 79.4 % |
| 10 pF | 2, code 13, 79.5 % | 2, code 11, 77.7 % | 2, code 16, 77.6 % |
| 50 pF | 1, code 3, 79.4 % | 1, code 2, 63.1 % | stopped at 19.245 µs |

The codes move as expected. At typ a 2 pF sensor goes from code 1 to 31, 37 and 39, where it
fills 81.1 %. At slow a 50 pF sensor stays at code 2 with 63.1 % fill, because code 3 would clip
near 95 %. The off-phase pulse after each ex fall stays between 1.0 and 2.1 ns (row
off_phase_pulse, at most 10 ns).

The fast run with 50 pF stopped with "timestep too small" at 19.2448 µs, in the second on-phase
at code 3. A rerun with `signoff sim signoff/slitau.toml lock --corner fast --at diff=0 --at
csense=50p` stopped at the same time. A copy of its deck with the comparator's internal nodes
saved, run by hand, shows where. Both sense nodes were at 0.955 V, the trip level, and the
first-stage output x1 of comparator A was falling through 0.75 V while x2 rose through 0.58 V.
The two sensors are equal and the run has no mismatch, so both comparators switch in the same
step. The stop is inside the comparator's transition and not at a logic edge, so the edge
markers of the range logic do not reach it. This case is one of the settle row's cases in CI.

## Mismatch

| Corner | Samples with a figure | offset_pct range, % | σ printed by signoff, % |
|---|---|---|---|
| typ | 30 of 30 | −0.874 to 0.618 | 0.379 |
| slow | 14 of 30 | −0.882 to 0.564 | none |

At typ, three times the printed σ is 1.14 %, well inside ±3 %. signoff printed no 3σ figure for
the offset row ("not measured"), because 16 of the 30 slow samples stopped before their first
time point. In each of them dynamic gmin stepping, true gmin stepping, source stepping and the
transient operating point all failed ("Transient op failed, timestep too small"), although the
deck already allows 1000 operating-point iterations. Seeds 1, 2, 6, 9, 10, 13, 14, 15, 19, 20,
22, 23, 24, 26, 27 and 29 failed. The CI run of commit 71772d5 measured all 30 slow samples,
so the stops came with later changes in the working tree.

The per-sample figures, in percent:

| Seeds | typ | slow |
|---|---|---|
| 1 to 5 | 0.130, −0.213, 0.246, 0.498, −0.197 | stop, stop, 0.455, 0.564, −0.183 |
| 6 to 10 | −0.234, −0.659, 0.618, 0.027, −0.135 | stop, −0.882, 0.212, stop, stop |
| 11 to 15 | 0.035, −0.195, 0.155, 0.245, −0.874 | 0.259, −0.107, stop, stop, stop |
| 16 to 20 | −0.837, 0.002, −0.273, 0.273, 0.309 | −0.637, −0.079, 0.332, stop, stop |
| 21 to 25 | −0.175, 0.566, 0.460, −0.246, 0.263 | −0.336, stop, stop, stop, 0.288 |
| 26 to 30 | 0.353, −0.379, 0.171, 0.004, 0.231 | stop, stop, −0.263, stop, 0.228 |
