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
| fast_cold | ff | 1.32 | −20 | bcs |

The first is the slow corner of the limits file itself. slow_bcs_hot tests a 2 pF sensor's range,
because the ladder is short there (bcs rhigh, hot) while the trip point stays near 0.64·VDD.
A 2 pF sensor needs its highest code of any case there (code 60 of 63), and the architecture
holds it to code 61 on the extraction. fast_cold gives the comparator's first stage its largest
current.

## Running them

`make crossings JOBS=8` builds the range logic for d_cosim and then runs:

- the block benches comp, xor, exbuf, reset, ladder_sw and ladder at every crossing (42 short runs);
- the lock bench in single mode (diff = 0) with 2, 3.3, 10, 22 and 50 pF on both branches at
  every crossing (35 runs of about 100 s of CPU each);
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
| ladder | The ladder array: both branches across VDD, both at code 9 (the 8-unit and 1-unit segments in series, the others tied as the closed switches would tie them), and each branch in turn with every terminal on one node and the other branch grounded. | r_full_kohm and full_scale_error_pct against 1449 kΩ, r_code9_kohm, mismatch_pct between the branches, cap_a_ff and cap_b_ff from a 1 MHz admittance, cap_ff the larger. |

The exbuf bench ramps both supplies up from 0 V in 20 ns. At slow_bcs_cold every
operating-point method failed on this netlist with the supplies at their full value (dynamic
and true gmin stepping, source stepping and the transient operating point), while the same
netlist converged at slow. The edge measures start at 0.5 µs, after the ramp and the rise of en.

## Results

Every lock and powerdown run simulates the three drawn leaves as their Magic extractions (each run
folder's cells.spice names slitau_exbuf, slitau_ladders and slitau_core as extracted by Magic),
with the analog top's wiring between them as estimated loads. signoff's row lines below say "on
the schematic" because the analog top is a schematic. The ladder bench simulates the extracted
array. The other block benches simulate the schematics of their blocks, so the comparator, XOR,
reset switch and ladder switches show the devices alone. The tables were generated by
`python3 -m slitau.crossings` from `make crossings JOBS=4` on the working tree on top of commit
170dd02, which differed from it only in documents and the pending list, and are copied here from
build/crossings/table.md as written.


#### Lock in single mode (settle conversions, final code, final fill)

| Sensor | slow | slow_high_supply | fast_low_supply | slow_bcs_cold | slow_bcs_hot | fast_wcs_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| 2 pF | 2, code 31, 79.3 % | 2, code 28, 80.6 % | 3, code 51, 80.1 % | 2, code 55, 80.9 % | 2, code 60, 80.7 % | 2, code 27, 81.0 % | 3, code 43, 81.1 % |
| 3.3 pF | 2, code 24, 78.4 % | 2, code 22, 81.7 % | 3, code 39, 80.0 % | 3, code 42, 80.2 % | 3, code 46, 80.8 % | 2, code 21, 80.9 % | 2, code 31, 79.2 % |
| 10 pF | 2, code 11, 79.1 % | 2, code 10, 80.7 % | 2, code 17, 78.1 % | 3, code 19, 80.9 % | 2, code 20, 78.5 % | 2, code 10, 83.8 % | 2, code 14, 77.7 % |
| 22 pF | 1, code 5, 71.3 % | 1, code 5, 79.5 % | 2, code 9, 82.3 % | 2, code 9, 76.4 % | 2, code 10, 78.4 % | 2, code 5, 82.4 % | 1, code 7, 76.1 % |
| 50 pF | 1, code 2, 63.9 % | 1, code 2, 69.5 % | 2, code 4, 80.6 % | 2, code 4, 75.2 % | 1, code 4, 70.3 % | 1, code 2, 72.1 % | 1, code 3, 70.7 % |

#### Power-down

| Figure | slow | slow_high_supply | fast_low_supply | slow_bcs_cold | slow_bcs_hot | fast_wcs_hot | fast_cold |
|---|---|---|---|---|---|---|---|
| analog supply current with en low, nA | 0.431 | 1.072 | 85.73 | 0.431 | 8.992 | 107.1 | 10.38 |

#### Block figures

| Figure | Unit | Budget | slow | slow_high_supply | fast_low_supply | slow_bcs_cold | slow_bcs_hot | fast_wcs_hot | fast_cold | Status |
|---|---|---|---|---|---|---|---|---|---|---|
| comparator trip point (comp.trip_frac) | share of VDD | 0.56 to 0.74 | 0.5802 | 0.624 | 0.6957 | 0.5802 | 0.6369 | 0.7223 | 0.6723 | met |
| comparator fixed delay (comp.delay_fixed_ns) | ns | ≤ 15 | 17.49 | 11.19 | 15.16 | 17.49 | 20.22 | 11.71 | 8.53 | missed at slow, fast_low_supply, slow_bcs_cold, slow_bcs_hot |
| comparator input capacitance (comp.cin_ff) | fF | ≤ 150 | 100.5 | 108.4 | 116.2 | 100.5 | 102.9 | 120.8 | 120.6 | met |
| comparator peak first-stage current (comp.ipeak_ua) | µA | ≤ 5 | 1.466 | 3.554 | 2.699 | 1.466 | 1.522 | 4.641 | 5.983 | missed at fast_cold |
| XOR delay (xor.delay_ns) | ns | ≤ 2 | 0.5994 | 0.2019 | 0.1902 | 0.5994 | 0.39 | 0.1023 | 0.1169 | met |
| XOR width minus edge separation, a first (xor.skew_ab_ns) | ns | -0.3 to 0.3 | -0.2118 | 0.01524 | 0.1088 | -0.2118 | -0.04921 | 0.1929 | 0.1281 | met |
| XOR width minus edge separation, b first (xor.skew_ba_ns) | ns | -0.3 to 0.3 | 0.2509 | -0.01652 | -0.1117 | 0.2509 | 0.08105 | -0.2098 | -0.1353 | met |
| ex output resistance, high (exbuf.r_out_high_ohm) | Ω | ≤ 500 | 341.9 | 260.4 | 327.5 | 342.2 | 412.9 | 266.8 | 224 | met |
| ex output resistance, low (exbuf.r_out_low_ohm) | Ω | ≤ 500 | 202.7 | 138.8 | 207.9 | 202 | 234.1 | 166.6 | 135.8 | met |
| ex rise time into its load (exbuf.rise_ns) | ns | ≤ 5 | 0.608 | 0.425 | 0.597 | 0.631 | 0.797 | 0.433 | 0.366 | met |
| ex fall time into its load (exbuf.fall_ns) | ns | ≤ 5 | 0.416 | 0.265 | 0.338 | 0.427 | 0.469 | 0.265 | 0.206 | met |
| break-before-make, rst low to ex rising (exbuf.bbm_on_ns) | ns | ≥ 0.3 | 1.356 | 0.863 | 0.996 | 1.356 | 1.535 | 0.725 | 0.634 | met |
| break-before-make, ex low to rst rising (exbuf.bbm_off_ns) | ns | ≥ 0.3 | 1.359 | 0.852 | 0.948 | 1.35 | 1.542 | 0.661 | 0.599 | met |
| reset, 52 pF from 0.95 V to 1 mV (reset.discharge_us) | µs | ≤ 4 | 1.652 | 0.9877 | 1.331 | 1.652 | 1.805 | 0.9822 | 0.8114 | met |
| reset off leakage at 0.95 V (reset.leak_na) | nA | ≤ 1 | 2.694e-05 | 2.694e-05 | 0.4327 | 2.694e-05 | 0.00492 | 0.4327 | 0.003947 | met |
| reset off leakage at VDD (reset.leak_rail_na) | nA | none | 4.215e-05 | 9.786e-05 | 0.467 | 4.215e-05 | 0.005343 | 0.5279 | 0.00565 | no budget |
| reset drain capacitance (reset.drain_cap_ff) | fF | ≤ 20 | 0.3233 | 0.3233 | 0.3181 | 0.3233 | 0.3322 | 0.3181 | 0.3112 | met |
| ladder switch on-resistance at mid-rail (ladder_sw.r_on_ohm) | Ω | ≤ 2000 | 1765 | 617.6 | 634.2 | 1765 | 1279 | 410.3 | 345.8 | met |
| ladder switch off leakage, 0.65·VDD to VDD (ladder_sw.leak_na) | nA | ≤ 1 | 0.004322 | 0.004518 | 0.7372 | 0.004322 | 0.5301 | 0.8539 | 0.0628 | met |
| ladder switch off leakage, ground to VDD (ladder_sw.leak_rail_na) | nA | none | 0.04367 | 0.1063 | 66.28 | 0.04367 | 4.778 | 75.82 | 1.376 | no budget |
| ladder full scale (1449 kΩ ± 2 % at typ only) (ladder.r_full_kohm) | kΩ | none | 2014 | 2014 | 951.2 | 1212 | 951.2 | 1581 | 1212 | no budget |
| ladder distributed capacitance of the larger branch, taps and straps included (ladder.cap_ff) | fF | ≤ 360 | 352.3 | 352.3 | 353.9 | 353.6 | 353.9 | 353.1 | 353.6 | met |

#### Rows as signoff judged them

- row function_typ, met on the schematic: 3 conversions (at most 5) at fast_low_supply csense=2p diff=0.0; 35 values from 1 to 3
- row settle, met on the schematic: 3 conversions (at most 5) at fast_low_supply csense=2p diff=0.0; 35 values from 1 to 3
- row settle_3, met on the schematic: 3 conversions (at most 3) at fast_low_supply csense=2p diff=0.0; 35 values from 1 to 3
- row off_phase_pulse, met on the schematic: 3.30074 ns (at most 10) at slow_bcs_hot csense=2p diff=0.0; 35 values from 1.2787 to 3.3007
- row powerdown, met on the schematic: 107.1231 nA (at most 200) at fast_wcs_hot; 7 values from 0.43099 to 107.12


## Misses and stops

Every lock run finished and settled within three conversions. The stretch row settle_3 is
judged on the sensors that were run, equal pairs of 2, 3.3, 10, 22 and 50 pF on both branches.
Some sensors between them take a fourth conversion, because their third code lands at the edge
of the dead band. In single mode the other branch's sensor can push it there through the shared
ex.

A 2 pF sensor at slow_bcs_hot locks at code 60, within the 61 that the ladder's capacitance
budget protects.

The comparator's fixed delay misses 15 ns at slow and slow_bcs_cold (17.5 ns), at
fast_low_supply (15.2 ns) and most at slow_bcs_hot (20.2 ns) on the schematic, as before. The
miss is described in the design note on the comparator's fixed delay and stands on the pending
list.

The comparator's first stage peaks at 5.98 µA at fast_cold, against 5 µA. A scaled first stage
met it but lengthened the fixed delay by 2 ns at every corner, so it was not landed (design note
Comparator first-stage current at ff, 1.32 V and −20 C). It stands on the pending list.

The ladder switch with its split PMOS leaks at most 0.85 nA with the lower tap at 0.65·VDD
(fast_wcs_hot), inside its 1 nA budget, against 4.5 nA with the single PMOS of the earlier
runs. The extracted array holds 352 to 354 fF a branch at every crossing, inside 360 fF.

## Branch mismatch of the ladder

The section below was run on the schematic ladders, before the array was drawn. On the first
drawn array (three rows of 21 units, extracted), 20 samples at slow gave σ = 0.368 % at code 9.
The two-row array now drawn has not been sampled.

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
