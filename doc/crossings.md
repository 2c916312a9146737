# Crossings

CI runs every bench at three corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, −20 C, wcs
passives) and fast (ff, 1.32 V, 85 C, bcs passives). Those corners move process, supply and
temperature together, so they never show fast transistors at low supply, or transistors and
passives pulling against each other. We run each block's shortest bench, the whole-circuit lock
bench and the powerdown bench once at the crossings below, outside CI. They are defined in
benches/crossings.toml, which includes signoff/slitau.toml, so every bench and row of the
sign-off configuration is available at these corners.

| Crossing | Process | VDD (V) | Temperature (C) | res, cap, hbt |
|---|---|---|---|---|
| slow | ss | 1.08 | −20 | wcs |
| slow_high_supply | ss | 1.32 | −20 | wcs |
| fast_low_supply | ff | 1.08 | 85 | bcs |
| slow_bcs_cold | ss | 1.08 | −20 | bcs |
| slow_bcs_hot | ss | 1.08 | 85 | bcs |
| fast_wcs_hot | ff | 1.32 | 85 | wcs |

The first is the slow corner of the limits file itself. slow_bcs_hot tests a 2 pF sensor's range,
because the ladder is short there (bcs rhigh, hot) while the trip point stays near 0.64·VDD.
A 2 pF sensor needs its highest code of any case there (code 60 of 63).

## Running them

`make crossings JOBS=8` builds the range logic for d_cosim and then runs:

- the block benches comp, xor, exbuf, reset, ladder_sw and ladder at every crossing (36 short runs);
- the lock bench in single mode (diff = 0) with 2, 3.3, 10, 22 and 50 pF on both branches at
  every crossing (30 runs of about 40 s of CPU each);
- the powerdown bench at every crossing.

Every run lands in build/crossings/blocks, build/crossings/lock or build/crossings/powerdown,
and what `signoff sim` printed is kept beside them in blocks.txt, lock.txt and powerdown.txt.
`python3 -m slitau.crossings` then turns those lines into build/crossings/table.md. It holds
each block figure against its budget from the block table of the architecture (section Blocks),
and a budget stated for one corner is held at every crossing. The lock and powerdown figures
are only tabulated, because signoff judges them itself (rows settle, settle_3, function_typ,
off_phase_pulse and powerdown), and its row lines are copied into the table as printed. A run
that stopped, a missing line or a missing figure is listed at the end of the table and makes
the target fail, once every run has finished. A garbled figure stops the table.

## Block benches

Each bench feeds its block through a source resistance (500 Ω for ex and rst, 1 kΩ for en
and the code bits) and loads it with the next stage.

| Bench | Circuit | Figures |
|---|---|---|
| exbuf | The whole analog top (slitau_afe) at code 2 on both branches, 10 pF sensors with the 2 pF parasitics, exc from a kit buffer. Code 2 closes the ex-end switch, so ex sees the most switch and tap capacitance of any steady code. | rise_ns and fall_ns of ex, 10 % to 90 %. bbm_on_ns from rst falling through 0.1·VDD to ex rising through 0.1·VDD, bbm_off_ns from ex falling through 0.1·VDD to rst rising through it. r_out_high_ohm and r_out_low_ohm from a 100 µA step on ex late in each phase, when the ladders carry no current. |
| reset | One switch discharging 52 pF from 0.95 V, with a comparator on the node and without the ladder, which in the circuit would help. Two more switches held off with the node at 0.95 V and at VDD. | discharge_us from rst rising through VDD/2 to the node below 1 mV, sense_4us_mv, leak_na at 0.95 V (the trip level at fast), leak_rail_na at VDD, drain_cap_ff small-signal at 0 V. |
| ladder_sw | Six copies with every switch closed, the taps on either side of switch k at VDD/2 ± 5 mV. Four more with every switch open, an end tap at 0.65·VDD or ground and the rest at VDD. | r_on_ohm, worst of the six switches. leak_na, current into the lower tap with it at 0.65·VDD, worst of the sense-end and ex-end switches. leak_rail_na, the same with the lower tap at ground. |
| ladder | One ladder across VDD, a pair at code 9 (the 8-unit and 1-unit segments in series, the others tied as the closed switches would tie them), and one with every terminal on one node. | r_full_kohm and full_scale_error_pct against 1449 kΩ, r_code9_kohm, mismatch_pct between the pair, cap_ff from a 1 MHz admittance with the tap wires included. |

The exbuf bench ramps both supplies up from 0 V in 20 ns. At slow_bcs_cold every
operating-point method failed on this netlist with the supplies at their full value (dynamic
and true gmin stepping, source stepping and the transient operating point), while the same
netlist converged at slow. The edge measures start at 0.5 µs, after the ramp and the rise of en.

## Results

The lock and powerdown runs simulate the extracted core (each run folder's cells.spice names
slitau_core as extracted by Magic), with the excitation buffer, the ladders and the analog top
as schematics that carry estimated wire loads. signoff's row lines below say "on the schematic"
because those blocks are schematics. The block benches simulate the schematics of their blocks,
so the comparator, XOR, reset switch and ladder switches, which lost their estimated wire loads
when the core was drawn, show the devices alone there. The tables were generated by
`python3 -m slitau.crossings` from the run `make crossings JOBS=8` on commit b01a7f5 (when the
table was written, the working tree differed from it only in comments and documents), and are
copied here from build/crossings/table.md as written. The same target in a fresh clone of commit cbace0b printed the
same table, figure for figure.

#### Lock in single mode (settle conversions, final code, final fill)

| Sensor | slow | slow_high_supply | fast_low_supply | slow_bcs_cold | slow_bcs_hot | fast_wcs_hot |
|---|---|---|---|---|---|---|
| 2 pF | 3, code 34, 80.9 % | 2, code 29, 81.2 % | 2, code 52, 80.6 % | 3, code 55, 79.7 % | 3, code 60, 79.7 % | 2, code 28, 80.7 % |
| 3.3 pF | 2, code 25, 80.3 % | 2, code 22, 79.7 % | 3, code 40, 80.6 % | 4, code 42, 79.1 % | 3, code 46, 79.7 % | 2, code 21, 78.3 % |
| 10 pF | 2, code 11, 77.9 % | 2, code 10, 79.4 % | 2, code 18, 81.4 % | 2, code 19, 79.9 % | 3, code 21, 81.2 % | 2, code 10, 81.8 % |
| 22 pF | 2, code 6, 84.3 % | 1, code 5, 78.5 % | 2, code 9, 81.3 % | 2, code 9, 75.7 % | 2, code 10, 77.5 % | 2, code 5, 81.0 % |
| 50 pF | 1, code 2, 63.6 % | 1, code 2, 69.0 % | 2, code 4, 79.9 % | 2, code 4, 74.8 % | 1, code 4, 69.9 % | 1, code 2, 71.5 % |

#### Power-down

| Figure | slow | slow_high_supply | fast_low_supply | slow_bcs_cold | slow_bcs_hot | fast_wcs_hot |
|---|---|---|---|---|---|---|
| analog supply current with en low, nA | 0.3562 | 0.8683 | 77.41 | 0.3562 | 4.112 | 94.81 |

#### Block figures

| Figure | Unit | Budget | slow | slow_high_supply | fast_low_supply | slow_bcs_cold | slow_bcs_hot | fast_wcs_hot | Status |
|---|---|---|---|---|---|---|---|---|---|
| comparator trip point (comp.trip_frac) | share of VDD | 0.56 to 0.74 | 0.5802 | 0.624 | 0.6957 | 0.5802 | 0.6369 | 0.7223 | met |
| comparator fixed delay (comp.delay_fixed_ns) | ns | ≤ 15 | 17.49 | 11.19 | 15.16 | 17.49 | 20.22 | 11.71 | missed at slow, fast_low_supply, slow_bcs_cold, slow_bcs_hot |
| comparator input capacitance (comp.cin_ff) | fF | ≤ 150 | 100.5 | 108.4 | 116.2 | 100.5 | 102.9 | 120.8 | met |
| comparator peak first-stage current (comp.ipeak_ua) | µA | ≤ 5 | 1.466 | 3.554 | 2.699 | 1.466 | 1.522 | 4.641 | met |
| XOR delay (xor.delay_ns) | ns | ≤ 2 | 0.5994 | 0.2019 | 0.1902 | 0.5994 | 0.39 | 0.1023 | met |
| XOR width minus edge separation, a first (xor.skew_ab_ns) | ns | -0.3 to 0.3 | -0.2118 | 0.01524 | 0.1088 | -0.2118 | -0.04921 | 0.1929 | met |
| XOR width minus edge separation, b first (xor.skew_ba_ns) | ns | -0.3 to 0.3 | 0.2509 | -0.01652 | -0.1117 | 0.2509 | 0.08105 | -0.2098 | met |
| ex output resistance, high (exbuf.r_out_high_ohm) | Ω | ≤ 500 | 355.2 | 270.1 | 341.4 | 355.5 | 428.9 | 277.8 | met |
| ex output resistance, low (exbuf.r_out_low_ohm) | Ω | ≤ 500 | 188.8 | 131.8 | 199.2 | 188.2 | 220.4 | 161.1 | met |
| ex rise time into its load (exbuf.rise_ns) | ns | ≤ 5 | 0.418 | 0.293 | 0.397 | 0.43 | 0.521 | 0.297 | met |
| ex fall time into its load (exbuf.fall_ns) | ns | ≤ 5 | 0.27 | 0.186 | 0.231 | 0.274 | 0.308 | 0.173 | met |
| break-before-make, rst low to ex rising (exbuf.bbm_on_ns) | ns | ≥ 0.3 | 0.948 | 0.619 | 0.722 | 0.948 | 1.067 | 0.525 | met |
| break-before-make, ex low to rst rising (exbuf.bbm_off_ns) | ns | ≥ 0.3 | 0.826 | 0.537 | 0.618 | 0.827 | 0.945 | 0.451 | met |
| reset, 52 pF from 0.95 V to 1 mV (reset.discharge_us) | µs | ≤ 4 | 1.652 | 0.9877 | 1.331 | 1.652 | 1.805 | 0.9822 | met |
| reset off leakage at 0.95 V (reset.leak_na) | nA | ≤ 1 | 2.694e-05 | 2.694e-05 | 0.4327 | 2.694e-05 | 0.00492 | 0.4327 | met |
| reset off leakage at VDD (reset.leak_rail_na) | nA | none | 4.215e-05 | 9.786e-05 | 0.467 | 4.215e-05 | 0.005343 | 0.5279 | no budget |
| reset drain capacitance (reset.drain_cap_ff) | fF | ≤ 20 | 0.3233 | 0.3233 | 0.3181 | 0.3233 | 0.3322 | 0.3181 | met |
| ladder switch on-resistance at mid-rail (ladder_sw.r_on_ohm) | Ω | ≤ 2000 | 1469 | 559.1 | 600.8 | 1469 | 1152 | 394.7 | met |
| ladder switch off leakage, 0.65·VDD to VDD (ladder_sw.leak_na) | nA | ≤ 1 | 0.001816 | 0.001166 | 4.484 | 0.001816 | 0.5393 | 4.551 | missed at fast_low_supply, fast_wcs_hot |
| ladder switch off leakage, ground to VDD (ladder_sw.leak_rail_na) | nA | none | 0.02975 | 0.06211 | 88.67 | 0.02975 | 5.635 | 99.69 | no budget |
| ladder full scale (1449 kΩ ± 2 % at typ only) (ladder.r_full_kohm) | kΩ | none | 2015 | 2015 | 949.6 | 1210 | 949.6 | 1582 | no budget |
| ladder distributed capacitance, tap wires included (ladder.cap_ff) | fF | ≤ 320 | 321.2 | 321.2 | 321.2 | 321.2 | 321.2 | 321.2 | missed at slow, slow_high_supply, fast_low_supply, slow_bcs_cold, slow_bcs_hot, fast_wcs_hot |

#### Rows as signoff judged them

- row function_typ, met on the schematic: 4 conversions (at most 5) at slow_bcs_cold csense=3.3p diff=0.0; 30 values from 1 to 4
- row settle, met on the schematic: 4 conversions (at most 5) at slow_bcs_cold csense=3.3p diff=0.0; 30 values from 1 to 4
- row settle_3, missed on the schematic: 4 conversions (at most 3) at slow_bcs_cold csense=3.3p diff=0.0; 30 values from 1 to 4, 1 outside
- row off_phase_pulse, met on the schematic: 2.68617 ns (at most 10) at slow_bcs_hot csense=3.3p diff=0.0; 30 values from 1.1716 to 2.6862
- row powerdown, met on the schematic: 94.80451 nA (at most 200) at fast_wcs_hot; 6 values from 0.35623 to 94.805

## Misses and stops

The ladder switch leaks 4.48 nA at fast_low_supply and 4.55 nA at fast_wcs_hot with its lower
tap at 0.65·VDD, against 1 nA. The current flows through the 12 µm PMOS of an open switch whose
upper tap sits at ex, because its source and gate are then both at VDD. That happens whenever
the switches between it and ex are closed, for example switch 0 at code 32, where the whole
ladder drop lies across it. The NMOS is off hard there, as the block's own comment says. With
the lower tap at ground, as at the start of each on-phase, an open switch passes 89 to 100 nA
at the two fast crossings (NMOS at Vgs = 0). The block was not changed.

The ladder_sw figures above come from the block file as it was then, with each switch device in
one finger. The slice draws two, and the kit's model depends on the finger width, so the block
file now writes two fingers. With them the ladder_sw bench prints 1765 Ω at slow and 4.74 nA at
fast (`signoff sim signoff/slitau.toml ladder_sw --corner typ,slow,fast`, working tree on top of
commit 351a7b4). The crossings have not been run again. Every lock and powerdown run above used
the extracted core, whose switches were always drawn in two fingers.

The ladder measures 321.2 fF against 320 fF with its five 8 fF tap wires included. The rhigh
segments alone account for about 281 fF. The figure does not depend on the corner.

The full-scale budget holds at typ, its own corner. A separate run on an earlier state of the working tree (on top of commit 3d8abdd),
`signoff sim signoff/slitau.toml ladder_sw reset exbuf ladder --corner typ -j 2 --out
build/crossings/typ_blocks`, printed 1449.0 kΩ (0.0006 % high). The same run gave the typ
figures of the other new benches, for example 312 Ω and 158 Ω of ex output resistance, 0.70 ns
and 0.60 ns of break-before-make, 0.064 nA of ladder-switch leakage at 0.65·VDD and 2.1 nA with
the lower tap at ground.

The comparator's fixed delay misses 15 ns at slow and slow_bcs_cold (17.5 ns), at
fast_low_supply (15.2 ns) and most at slow_bcs_hot (20.2 ns). The miss at slow is known and
described in the design notes (Comparator fixed delay above its budget at slow). Every lock run
still settled within three conversions.

A 3.3 pF sensor at slow_bcs_cold settles after 4 conversions on the extracted core, which misses
the stretch row settle_3 (at most 3) and meets settle (at most 5). On the schematic it settled
after 3.

In the first complete run of `make crossings`, on an earlier state of the tree, the lock run at
slow_bcs_hot with 2 pF stopped with "timestep too small" at 39.998 µs, just before the
comparators tripped. The same kind of stop hit the lock run at fast with 50 pF and 16 of the 30
slow mismatch samples. With the KLU solver, now set in both sign-off configurations, every run
of the table above finished (design note Operating points lost with the SPARSE solver).

## Branch mismatch of the ladder

The σ(ΔR/R) budget needs mismatch samples. `signoff sim --samples N` samples a bench that no row
names, so no row is needed:

    signoff sim signoff/slitau.toml ladder --corner slow --samples 30 -j 2 --out build/crossings/ladder_mc

ran 30 fixed-seed samples (seeds 1 to 30) of the code-9 pair at slow, on the schematic, with
the working tree on top of commit 3d8abdd, whose ladder is the same as in b01a7f5. signoff printed mismatch_pct from −0.759 to 0.908 % with σ = 0.349 %
(sample standard deviation), against 0.4 %. A 30-sample σ is itself uncertain by about 13 %, so
the margin is small. Code 9 is the budget's code. At slow a 10 pF sensor locks at code 11, where
the 11-unit path averages more area. The per-sample values, in percent:

| Seeds | mismatch_pct |
|---|---|
| 1 to 10 | −0.759, 0.109, 0.183, −0.272, −0.428, 0.908, −0.321, 0.170, 0.215, −0.313 |
| 11 to 20 | −0.103, 0.246, 0.180, 0.044, −0.438, 0.252, 0.126, 0.354, 0.128, 0.044 |
| 21 to 30 | −0.145, −0.613, 0.334, −0.568, −0.439, 0.056, 0.180, 0.037, −0.104, −0.016 |
