# Slitau

Slitau is a two-branch capacitance-to-pulse-width front end on IHP SG13G2 (sg13_lv devices,
1.2 V) for MEMS pressure and humidity sensors that sleep between readings. Each branch charges
its grounded sensor from a buffered 100 kHz excitation through a 6-bit rhigh ladder, and an
inverter comparator ends the pulse when the sense node crosses its trip point, near 0.65·VDD.
Range logic on a 100 MHz clock counts each pulse and sets the next ladder code with
R(n+1) = R(n)·0.8·T_on/T_pw(n), so the pulse fills 80 % of the 5 µs on-time. After every enable
the search starts again at the lowest code, so the first pulse never clips and a duty-cycled
host needs no retuning. Sensors from 2 to 50 pF beside 2 pF of parasitic lock within five
conversions. In differential mode both branches share one code, taken from the larger pulse, and
a third XOR gives the difference pulse.

## Block diagram

```
                 en ─────────────┬────────────────────┬─────────────────────────┐
                                 ▼                    ▼                         ▼
 clk ──► ┌─────────────┐ exc ┌──────────────┐ ex  ┌───────────┐ sense_a ┌─────────────────────┐
 diff ─► │ slitau_ctrl │ ──► │ slitau_exbuf │ ──┬►│ ladder A  │ ──────► │ slitau_core         │
 rst_n ► │    (RTL)    │     └──────────────┘   │ └───────────┘         │  comparators A, B   │
         │             │           rst, ex ─────┼─────────────────────► │  reset switches A, B│
         │             │                        │ ┌───────────┐ sense_b │  ladder switches    │
         │             │                        └►│ ladder B  │ ──────► │  XORs A, B, diff    │
         │             │ ── code_a, code_b ────────────────────────────►│                     │
         │             │ ◄─────────────────────── pwm_a, pwm_b, pwm_diff│                     │
         └─────────────┘                                                └─────────────────────┘
```

The ladder segments run from 32 units at the sense end down to 1 unit at the ex end, with a
transmission gate across each segment that is closed while its code bit is 0. The analog top,
analog/slitau_afe.spice, holds the excitation buffer, both ladders and the core.

| Block | File | What it does |
|---|---|---|
| slitau_exbuf | analog/slitau_exbuf.spice | NAND(exc, en), then an inverter chain to ex; rst with break-before-make against ex |
| slitau_ladder | analog/slitau_ladder.spice | rhigh segments of 32, 16, 8, 4, 2 and 1 units of 23 kΩ, w = 1.5 µm |
| slitau_ladder_sw | analog/slitau_ladder_sw.spice | six transmission gates with NOR(bit, not en) drivers, all open in power-down |
| slitau_reset | analog/slitau_reset.spice | NMOS from sense to vss, gate rst |
| slitau_comp | analog/slitau_comp.spice | long-channel first stage skewed for a high trip point, second inverter, output buffer; held off while rst is high |
| slitau_xor | analog/slitau_xor.spice | static CMOS XOR, symmetric in its inputs |
| slitau_core | analog/slitau_core.spice, layout/slitau_core.tcl | both comparators, reset switches, ladder switches and the three XORs, drawn in Magic |
| slitau_ctrl | rtl/slitau_ctrl.sv | clock divider, pulse counters, code update, enable handling |

### Range logic ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk | in | 1 | 100 MHz counter clock |
| rst_n | in | 1 | asynchronous reset, active low |
| en | in | 1 | enable; low resets the logic at once, release passes a two-flop synchroniser |
| diff | in | 1 | 0 for two single channels, 1 for differential |
| pwm_a, pwm_b, pwm_diff | in | 1 each | pulses from the XORs |
| exc | out | 1 | excitation, 500 clock periods high and 500 low, low while en is low |
| code_a, code_b | out | 6 each | ladder codes; each holds the code of a conversion until the cycle after its valid |
| count_a, count_b, count_diff | out | 9 each | pulse widths in clock periods |
| sign | out | 1 | 1 when branch A trips last (C_A > C_B) |
| valid | out | 1 | one-cycle strobe; counts, sign and locked change with it |
| locked | out | 1 | the conversion left the code unchanged and did not clip |

Codes start at 1 after every enable. After each conversion the code moves to
round(code·400/count) when that differs from the code by at least 0.625, and every updated code
is clamped to 2..63. A pulse still high at the end of its count window is a clip and halves the
code (never below 1).

## Results

The rows below come from the CI run of commit ac0b9fe, that is `bash .ci/run` in a fresh clone
with an empty HOME, which took 795 s on 8 cores. A second CI run, on commit ff11eac, which
changed only documents and the pending list, gave the same figures in 794 s. Its `signoff run signoff/slitau.toml` ran every
bench at typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, −20 C, res and cap wcs) and fast (ff, 1.32 V,
85 C, res and cap bcs) and ended SIGNOFF OPEN, with only the rows of parts not built yet failing.
`signoff run signoff/slitau_core.toml` ended SIGNOFF PASS: DRC and LVS of the drawn core, the
sensitivity row on its extraction at every corner, and the planted layout fault caught.

Every whole-circuit figure comes from the extracted core (capacitance only) with the excitation
buffer, the ladders and the analog top as schematics that carry estimated wire loads. signoff
labels these figures "schematic" because those blocks stay schematic. To check that a run used
the extraction, look at the cells.spice of any run folder, for example
build/signoff/slitau/spec/lock/typ_csense_10p_diff_0/cells.spice, whose second line reads
"slitau_core, extracted by Magic". The earlier schematic figures are those of commit 71772d5.

| Row | Limit | typ | slow | fast | Source | Status |
|---|---|---|---|---|---|---|
| function_typ: settle_conversions, 2/10/50 pF, single and differential | ≤ 5 | 4 | | | extracted | met |
| settle: settle_conversions, same cases | ≤ 5 | 4 | 3 | 2 | extracted | met |
| settle_3 (stretch) | ≤ 3 | 4 | 3 | 2 | extracted | missed at typ, 2 pF |
| linearity: deviation from the best-fit line, % of T_on | ≤ 1 | 0.034 | 0.045 | 0.024 | extracted | met |
| offset: 10 pF pair, 3σ of 30 mismatch samples, % | ±3 | −1.28 / +1.23 | −1.30 / +1.20 | | extracted | met |
| sensitivity (models configuration): worst of four ΔC, % | ±3 | −0.41 | −0.54 | −0.36 | extracted | met |
| sensitivity (analog configuration): worst of four ΔC, % | ±3 | −0.42 | −0.55 | −0.36 | extracted | met |
| power: analog supply, 50 pF on both branches, µW | ≤ 40 | 12.6 | | | extracted | met |
| powerdown: analog supply current with en low, nA | ≤ 200 | 3.3 | 0.36 | 94.8 | extracted | met |
| off_phase_pulse (project row): longest pwm pulse outside the on-phases, ns | ≤ 10 | 1.57 | 2.53 | 1.19 | extracted | met |
| core_area (stretch): bounding box of slitau_core, µm² | | 3827 | | | layout | printed |
| model_agreement, noise | | | | | | not built yet |
| rtl_bench, rtl_reset, flow_* | | | | | | not built yet |

The core is 61.8 µm × 62.0 µm. Branch B is the mirror image of branch A, and the first-stage
devices of both comparators sit side by side at the axis in one orientation with dummies at the
row ends. The picture is generated by layout/render_png.py (`make layout-png`) from the GDS of
`make layout`.

![slitau_core layout](doc/slitau_core_layout.png)

Lock in single mode, same run (final code and the fill of the last of ten conversions):

| Sensor | typ | slow | fast |
|---|---|---|---|
| 2 pF | code 38, 79.0 % | code 34, 80.9 % | code 48, 79.7 % |
| 10 pF | code 13, 79.6 % | code 11, 77.9 % | code 16, 77.7 % |
| 50 pF | code 3, 79.6 % | code 2, 63.6 % | code 4, 84.9 % |

The 2 pF sensor at typ reaches code 39 (81.3 %) at conversion 4 and then steps to 38 (79.0 %).
Its target at code 39 is 38.4, inside the 0.625 dead band, so it should have held. This is the
range logic's known fault on downward moves (its dead band is 0.5 there), which is on the
pending list with the logic bench. It costs the stretch row settle_3 at typ, and settle still
holds at 4 of 5 conversions. On the schematic the same sensor stayed at 39.

Block figures, from `signoff sim signoff/slitau.toml core_comp comp --corner typ,slow,fast`
on commit ac0b9fe (no row judges them; the budgets are the architecture's block table). The
core_comp bench simulates the extracted core, the comp bench the schematic of its
block, which has no wire loads since the core was drawn.

| Figure | typ | slow | fast | Budget |
|---|---|---|---|---|
| comparator trip point in the core, share of VDD | 0.650 | 0.580 | 0.722 | 0.56 to 0.74 |
| comparator fixed delay in the extracted core, ns | 16.0 | 23.8 | 12.7 | ≤ 15 at slow, missed |
| comparator fixed delay, schematic, ns | 13.0 | 17.5 | 11.7 | ≤ 15 at slow, missed |
| comparator hold after rst rises, schematic, ns | 0.76 | 1.46 | 0.29 | |
| comparator input capacitance, schematic, fF | 112 | 100 | 121 | ≤ 150 |
| comparator peak first-stage current, schematic, µA | 3.06 | 1.47 | 4.64 | ≤ 5 at fast |

The crossings of the supply and temperature ranges, with every block budget, are in
doc/crossings.md, and `make corners` and `make mc` in doc/corners.md. Misses of block budgets
(comparator fixed delay, open ladder-switch leakage at fast, ladder capacitance with its tap
wires) stand in signoff/pending with their figures.

One whole-circuit lock run on the extracted core (slow, 50 pF, single mode, 103 µs) took 44.2 s
of CPU on one thread (ngspice 45, num_threads = 1, run alone with `/usr/bin/time` around
`signoff sim`).

Design failures met on the way, with their causes and fixes, are in doc/notes/. The reviews of
the plan and of the first landing are in doc/design_review.rst.

## Release

A release needs `signoff run --release` to end SIGNOFF PASS on both configurations,
signoff/slitau.toml and signoff/slitau_core.toml. What stands in its way is the pending list:
the model and its agreement row, the logic bench, the reset test, the OpenROAD flow, the range
logic's repairs, the model-moving circuit fault and the logic fault, and `make model` and
`make datasheet`.

## Using it

| Command | What it does |
|---|---|
| `make typ` | builds the range logic for d_cosim and the layout, then runs the whole front end at typ for 2, 10 and 50 pF, printing T_pw, fill and code for each conversion |
| `make test` | sets up build/venv (NumPy and pytest from PyPI) and runs the pytest cases of the pulse extractor and the crossing table |
| `make check` | builds everything from source, runs `make test`, then `signoff run` on each configuration in signoff/ |
| `make layout` | draws slitau_core with layout/slitau_core.tcl into build/layout (.mag and GDS) |
| `make pex` | extracts the drawn core (`signoff extract`) into build/extracted |
| `make layout-png` | redraws doc/slitau_core_layout.png from the GDS |
| `make corners` | `make typ` at typ, slow and fast (doc/corners.md) |
| `make mc` | the offset bench's 30 fixed-seed mismatch samples at typ and slow, each sample's offset and the 3σ figure (doc/corners.md) |
| `make crossings` | block benches, lock (2 to 50 pF) and powerdown at the crossings of the supply and temperature ranges, outside CI (doc/crossings.md) |

`.ci/run` installs what these use and calls `make check`. Every make target puts build/venv
first on PATH, so the sign-off post commands use its Python. Running `signoff` by hand needs
`make venv` first and build/venv/bin on PATH.

The project needs these tools on the path:

- `signoff`, the sign-off command, which judges the benches against the specification's limits.
  Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is on the pending list in signoff/pending.
- ngspice 45 with XSPICE d_cosim and `ngspice vlnggen`, and Verilator, for the range logic in
  the whole-circuit benches.
- Magic and KLayout for the drawn core, and $PYTHON_EXE with the klayout module for its picture.
- The IHP SG13G2 kit under $PDK_ROOT (sg13_lv devices, rhigh, sg13g2_stdcell, Magic tech files).
- Python 3.11 with its venv module (Debian's python3-venv), and PyPI on the first run.
- GNU make and patch.

## Benches

| Bench | File | Prints |
|---|---|---|
| lock | benches/lock.sp | per-conversion T_pw, fill and codes; settle_conversions; off_phase_pulse_ns |
| linearity | benches/linearity.sp | deviation_pct at code 4, points from 10 % to 90 % of T_on |
| offset | benches/offset.sp | offset_pct from the pwm_a and pwm_b falling edges, 7 conversions |
| sensitivity | benches/sensitivity.sp | gain_error_pct, diff_skew_ns, c_own_ff, 7 conversions |
| power | benches/power.sp | analog_uw over conversions 6 to 8 of 8 |
| powerdown | benches/powerdown.sp | idd_na from a transient with en low |
| core_comp | benches/core_comp.sp | trip point and fixed delay of both comparators inside the core |
| comp, xor, exbuf, reset, ladder_sw, ladder | benches/*.sp | block figures against the architecture's budgets |

The whole-circuit benches run slitau_ctrl in ngspice through d_cosim (benches/logic.inc), with
a 100 MHz event-domain clock, kit sg13g2_buf_1 drivers on a logic supply of their own, and the
analog blocks on vdda. Every logic output that reaches the analog also drives a marker bridge
that sets a breakpoint 10 ps after its edge (doc/notes/cosim-timestep.md). Both configurations
use the KLU solver (doc/notes/solver-operating-point.md). The pulse extractor,
`python3 -m slitau.pulses`, reads the saved waveforms and prints the figures. It fails with a
message naming the file and the cause on a damaged file: bytes that are not text, a last line
without its newline, an on-phase more than 20 ns from 5 µs, logic levels that don't fit the
given VDD, or a conversion count other than the bench's.

The block benches are not run by `signoff run`, because no row names them. They run in
`make crossings` and with `signoff sim`.

Planted faults, each a patch under tests/faults/ applied by signoff to a copy of the project:

| Fault | Configuration | Caught by |
|---|---|---|
| exbuf_rst_driver_gate: the rst driver's pull-down takes its gate from rsts | signoff/slitau.toml | row powerdown (about 0.1 to 0.27 mA with en low) |
| switch_pmos_gate_on_gn: a ladder-switch PMOS gate drawn onto the gn track | signoff/slitau_core.toml | lvs |
