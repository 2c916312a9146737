# C_node of the sensitivity bench

The sensitivity row compares ΔT/T̄ of the ΔC pair with ΔC/C_node, so C_node has to be measured
apart from the ΔC. A C_own fitted from the two ramps of the ΔC run makes ΔC/C_node equal to the
ramps' own time ratio, and the row then sees nothing ahead of the comparators: with 10 fF more on
sense_a than on sense_b the true error is about −4.6 % at −250 fF, while such a fit prints
−0.59 %.

## How the bench measures it

benches/sensitivity.sp holds one analog top with C_A = 10 pF + ΔC/2 and C_B = 10 pF − ΔC/2 in
differential mode and runs six conversions. A 10 pF pair locks by the third at every corner (codes
1, 11, 13 at typ, 1, 9, 11 at slow and 1, 13, 16 at fast), and conversions 4 and 5 are the
measured ones. In the off-phase that follows conversion 5, from 53.5 to 53.6 µs, both sensors
grow by 0.5 pF while reset holds the sense nodes at a few microvolts. Conversion 6 then runs at
the code that conversion 5 set, which is the lock code.

Each branch is timed from its own ex rise to 0.9 of its trip voltage, read on the node at its
comparator's fall in conversion 5. That level comes before either comparator moves, so their
kickback stays out of the timing. With t₁ from conversion 5 and t₂ from conversion 6,

C_node = 0.5 pF · t₁ / (t₂ − t₁)

at the branch's own sensor, and taking off ±ΔC/2 gives c_node_a_ff and c_node_b_ff at 10 pF.
c_own_ff is their mean less 12 pF. The in-run fit is still printed as c_own_fit_ff.

The extractor fails the run in these cases:

- conversion 6 runs at another code than the measured conversions,
- the step node moves while either sense node is more than 1 mV from ground,
- the step is missing, falls in an on-phase or comes before conversion 5 has ended,
- a sense node reaches its level no later in conversion 6 than in conversion 5.

The code after conversion 6 follows the larger sensor and is not read. In the runs below it
moved from 13 to 12 at typ and from 16 to 15 at fast with ±500 fF.

The step is a capacitor whose far end is driven to (1 − step)·v(sense), so it holds the charge
0.5 pF·step·v(sense) and moves none while the node is at ground. The first version used a B
source with I = ddt(0.5 pF·step·v). Its first-order derivative made the step 0.7 % too large on
an RC ramp with a 17.3 ns largest step (11.919 pF read for 12 pF, against 12.001 pF with the
driven capacitor), and in the bench c_own_ff came out 639 fF instead of 698 fF at slow, +250 fF
(both with that largest step).

## Why the reference tops went

The previous deck took C_node from two more analog tops with 10 and 10.5 pF on both branches.
That cost about five lock runs a point (about 330 s of CPU), and some of its runs in the core
configuration stopped with a timestep too small (see the note "Sensitivity runs stopping
with a timestep too small"). A single 10.5 pF top timed against the main top's own branches
would be cheaper, but the figure would then follow any difference between the two tops, about
0.27 % for each femtofarad at ±500 fF. The step keeps both points of a branch on one instance.

## Results

The runs below are `signoff sim signoff/slitau.toml sensitivity` on the working tree with the
three drawn leaves extracted (build/w_sens/slow, typ and fast). signoff labels them "schematic"
because the analog top and the logic drivers are schematics.

| Corner | gain_error_pct at −500 / −250 / +250 / +500 fF | c_own_ff | c_node_a_ff, c_node_b_ff | c_own_fit_ff |
|---|---|---|---|---|
| typ | −0.767 / −0.654 / −0.724 / −0.801 | 755.8 to 756.1 | 12756 | 777 to 786 |
| slow | −0.848 / −0.732 / −0.820 / −0.890 | 698.3 to 698.6 | 12698 to 12699 | 715 to 725 |
| fast | −0.619 / −0.533 / −0.575 / −0.642 | 547.8 to 548.0 | 12546 to 12550 | 569 to 572 |

The two branches agree within 4 fF everywhere. The two-top deck gave a worst of −0.74, −0.87 and
−0.61 % and a c_own_ff of 760, 700 and 548 fF at typ, slow and fast in the CI run of commit
bf60440. One point of the core
configuration (signoff/slitau_core.toml, typ, +250 fF, build/w_sens/core_typ) ran through and
gave −0.634 %.

A scratch copy of the deck with 10 fF more on sense_a (build/w_sens/asym/typ, not in the
project) shows the asymmetry with the expected sign and size, about 10 fF against ΔC, so ±4 % at
±250 fF and ±2 % at ±500 fF:

| ΔC, fF | −500 | −250 | +250 | +500 |
|---|---|---|---|---|
| gain_error_pct, 10 fF more on sense_a | −2.750 | −4.625 | +3.237 | +1.181 |
| gain_error_pct, deck as is | −0.767 | −0.654 | −0.724 | −0.801 |
| difference | −1.98 | −3.97 | +3.96 | +1.98 |

In that run c_node_a_ff reads about 10 fF above c_node_b_ff, while the in-run fit ranges from
298 to 1314 fF.

One run at slow with +250 fF took 86.8 s of CPU in ngspice (rusage, one thread on a core of its
own, build/w_sens/cpu), against 75.1 s for a lock run at slow with 50 pF measured the same way
on the next core at the same time. That is 1.16 lock runs, inside the 1.5 that the architecture
allows. The load average was 0.02 when the pair started, so both ran close to alone.
