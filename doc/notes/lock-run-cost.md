# Where the CPU of a whole-circuit run goes

A lock run at slow with 50 pF in single mode (103 µs) cost 71.6 s of CPU alone on the three
extractions, against 44 s on the first drawn core with the segmented ladder schematic. We took
the run folder of `signoff sim signoff/slitau.toml lock --corner slow --at csense=50p --at diff=0`,
added `rusage all` after the transient and ran ngspice in copies of it with one block or another
put back to its schematic. The four copies ran at once, one to a core, on a machine that had other
single-thread runs as well, so their CPU figures are a little high against a run alone; the
counts of points and iterations do not depend on that.

| Netlist | CPU, s | accepted / rejected points | Newton iterations | load, s | factor + solve, s | equations |
|---|---|---|---|---|---|---|
| three extractions | 74.6 | 8087 / 797 | 26,157 | 60.1 | 6.2 | 2348 |
| ladder array as schematic | 78.0 | 8128 / 856 | 27,272 | 64.1 | 5.3 | 2212 |
| ladder array and buffer as schematics | 81.9 | 8331 / 966 | 28,617 | 68.4 | 5.5 | 2200 |
| every block as schematic | 60.6 | 8498 / 1043 | 29,993 | 51.9 | 3.9 | 1930 |

Device evaluation ("load") is 80 to 86 % of every run, and the matrix a few percent. `perf` on
the first 30 µs of the extracted run puts 58 % of all samples in the PSP model's evaluation and
another 14 % in the maths library it calls, 3 % in the rhigh model (r3_cmc) and under 0.1 % in
d_cosim and the Verilated logic. So the cost follows the number of PSP instances times the
number of Newton iterations, and little else.

What raised the cost is therefore the redrawn core, not the ladder array or its 876 extracted
capacitors. The extracted core holds 300 MOS instances where its schematic has 210, because
every drawn finger is a device of its own (40 groups of parallel fingers make 88 instances
more than one device a group would), and the four dummies with every terminal on one rail are
evaluated like any other device. With the kit drivers (64) and the buffer (34) the run evaluates about
400 PSP instances at each iteration, 1.38 times the load of the all-schematic run for 13 % fewer
iterations. The ladder array's extraction and the buffer's make the run cheaper, not dearer:
with them the solver rejects fewer steps (797 against 966) and needs fewer iterations. The 126
unit resistors with their thermal nodes cost 3 % of the run, and dropping the 1052 extracted
capacitors under 0.1 fF (a check only, not a setting we use) saved about 10 %.

## Levers tried

| Lever | CPU, s | points (accepted / rejected) | iterations | figures | taken |
|---|---|---|---|---|---|
| none, alone on one core | 65.3 | 8087 / 797 | 26,157 | | |
| `set xtrtol=7`, alone on one core | 44.1 | 6884 / 286 | 20,422 | code-1 pulse 3 ns short at fast, 2 pF settles in 3 | no |
| largest step 34.6 ns, d_cosim delay 40 ns, paired with the run above it | 74.3 against 76.8 | 5429 / 961 | 23,573 | fills within 0.04 % of T_on, codes equal | no |
| vntol 1e-5, or with abstol 1e-10 | 69.0 and 68.1 beside others | 8088 / 825 and 8086 / 818 | 25,490 and 24,652 | | no |
| abstol 1e-10 alone | | | | timestep too small at 7.78 µs | no |
| dropping the 1052 extracted capacitors under 0.1 fF (a check only) | 66.8 beside others, against 74.6 | 8214 / 911 | 28,185 | | no |

XSPICE lowers trtol to 1 for the whole circuit once any A device is present, and
`set xtrtol=7` in the control section gives back the default. It cut the run by a third, with
a fifth fewer Newton iterations and a third of the rejected steps, but it is not neutral on the
short pulses. At fast with 2 pF the code-1 pulse came out at 124 ns instead of 127 ns (a run at
reltol 1e-4 and trtol 1 gives 127 ns), one count fewer, so the second code was 31 instead of 33
and the sensor settled in three conversions instead of two. With xtrtol = 3 that pulse was still
2 ns short. The lock deck therefore keeps trtol at 1.

The 17.3 ns largest step forces 5954 of the 8087 points, and it must stay below the d_cosim
delay (doc/notes/cosim-timestep.md). With the delay at 40 ns (four clock periods, so the pulses
keep their phase against the count clock) and the step at 34.6 ns the run had 28 % fewer points,
but each took more Newton iterations and more steps were rejected, so the run was only 3 % cheaper
than the same deck at 17.3 ns run beside it on the next core. That does not pay for a count window
that closes 40 ns before ex, and the step stays at 17.3 ns.

Looser Newton tolerances took 3 to 6 % off the iterations and nothing off the points, and abstol
1e-10 alone stopped the run at slow with a timestep too small. Merging the extraction's parallel fingers into one device each (about
400 PSP instances down to 306) would cut the load by about a fifth, but the kit draws the width
mismatch once per device, so a merged pair of fingers has less width mismatch than the two drawn
fingers, and the offset row would measure a different circuit. It was not tried.

The CPU figures of single runs move by 10 to 20 % with what else the machine runs: the same
extracted deck read 65.3 s and, an hour later, 68.4 s alone on one core, 74.6 s with three
others on the next cores and 76.8 s beside a fourth run. Only runs made side by side are compared with each other above.

## The offset deck

The offset deck ran 7 conversions at reltol 1e-4. A 10 pF pair locks by the third conversion at
every corner, so 5 conversions still hold the two measured ones. We ran the same five
fixed-seed mismatch samples at slow (`signoff sim ... offset --corner slow --samples 5` on
scratch copies of the deck) and kept the cheapest deck whose offset_pct stayed within 0.02 % of
T_pw of the old deck's for every sample. The CPU column is sample 1 of each, the four run side by
side on four cores.

| Deck | offset_pct of samples 1 to 5, % | largest move, % | sample 1 CPU, s | iterations |
|---|---|---|---|---|
| 7 conversions, reltol 1e-4 | 0.4218, −0.8770, 0.5496, 0.3166, 0.1117 | | 83.5 | 38,246 |
| 5 conversions, reltol 1e-4 | 0.4218, −0.8767, 0.5496, 0.3167, 0.1117 | 0.0003 | 63.7 | 27,808 |
| 5 conversions, reltol 3e-4 | 0.4226, −0.8764, 0.5504, 0.3172, 0.1114 | 0.0008 | 52.4 | 22,160 |
| 5 conversions, reltol 5e-4 | 0.4218, −0.8763, 0.5487, 0.3173, 0.1126 | 0.0009 | 49.5 | 19,959 |
| 5 conversions, default reltol (1e-3), largest step 34.6 ns | 0.4368, −0.8836, 0.5910, 0.3212, 0.1296 | 0.0414 | | |
| 5 conversions, reltol 1e-4, largest step 34.6 ns | 0.4224, −0.8766, 0.5496, 0.3167, 0.1119 | 0.0006 | | |
| 5 conversions, reltol 1e-4, xtrtol 7 | 0.4216, −0.8779, 0.5708, 0.3408, 0.1140 | 0.0241 | | |

The deck now runs 5 conversions at reltol 5e-4. The default tolerance and xtrtol both move a
sample by more than 0.02 %; the default was run on the 34.6 ns step, which alone moved no sample
by more than 0.0006 %. Alone on one core the old deck took 100.0 s for sample 1, so the new
one should take about 59 s, against the 40 s that the architecture allows; that budget stays
open.

## The linearity deck

The linearity deck has no logic and runs fifteen 7.2 µs transients at code 4, each at the
default largest step of 5 ns, and takes about 180 s at slow. A largest step of 20 ns took a third
off but moved deviation_pct at slow from 0.0443 to 0.0387 % of T_on, and 50 ns stopped with a
timestep too small on en at 5.96 µs. The deck stays as it is.

## The sensitivity deck

The sensitivity deck keeps reltol 1e-4. At reltol 5e-4 the four points at slow moved by up to
0.017 % and c_own_ff by 4.5 fF (698.6 to 702.4 fF), which is more than the reruns of that deck
have ever moved.

## CI

With the cheaper offset and sensitivity decks, CI took 1435 s with the four configurations run
side by side at one priority (commit 4fad125). Two things were left idle. The logic bench
characterised the model at typ, slow and fast one after another (198 s under load), and it
runs twice, once as a row and once under its planted fault; it now runs the three corners side
by side (95 s alone). The drawn blocks' configurations competed with the front end's for the
first seven minutes, although the front end's is the longest; from commit 3efc31d they ran at
nice 10, and CI then took 1189 s. They run at one priority again, because held-back runs
reached signoff's time-out of an ngspice run on a slower machine
(doc/notes/check-priority-timeouts.md).

Putting the flow, the logic bench and the model first in signoff/slitau.toml changed nothing:
signoff starts the rows in the order of the limits file, so those three still start last and
the flow's 226 s are the tail of the run. The order was put back.

In that run the flow took 226 s at the tail with two threads, and the next CI run (commit
6c1930c, only documents changed) took 1218 s, over the 20 minutes. The flow now runs on four
threads: alone it took 143 s instead of 182 s, with the same violations, slacks, area and cell
count. The CI run with it (commit 0b2b94d) still took 1352 s, because every simulation in it
took 10 to 40 % longer than in the run of 3efc31d (an offset sample about 80 s instead of 57 s),
with every figure the same. The run of the final commit (5df0bd4, documents only) took 1287 s. CI on this machine therefore
moves by about two minutes from run to run, and the 20 minutes hold only on a good run. About 8,600 s of CPU are left, 3,200 of them in
the offset rows and 2,100 in the sensitivity rows of two configurations.
