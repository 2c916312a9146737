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
analog/slitau_afe.spice, holds the excitation buffer, the ladder array and the core. Each of the
three is drawn in Magic by a script of its own; the top's wiring between them is not drawn yet
and carries estimated wire loads.

| Block | File | What it does |
|---|---|---|
| slitau_exbuf | analog/slitau_exbuf.spice, layout/slitau_exbuf.tcl | NAND(exc, en), then an inverter chain to ex; rst with break-before-make against ex; drawn |
| slitau_ladders | analog/slitau_ladders.spice, layout/slitau_ladders.tcl | both ladders as one array of unit rhigh resistors (23 kΩ, w = 1.5 µm), segments of 32, 16, 8, 4, 2 and 1 units a branch, units of A and B alternating along every row; drawn |
| slitau_ladder_sw | analog/slitau_ladder_sw.spice | six transmission gates with NOR(bit, not en) drivers, all open in power-down; each PMOS split in two with its middle node pulled to vss while open |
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
| diff | in | 1 | 0 for two single channels, 1 for differential; a change restarts the search as en low does |
| pwm_a, pwm_b, pwm_diff | in | 1 each | pulses from the XORs |
| exc | out | 1 | excitation, 500 clock periods high and 500 low, low while en is low |
| code_a, code_b | out | 6 each | ladder codes; each holds the code of a conversion until the cycle after its valid |
| count_a, count_b, count_diff | out | 9 each | pulse widths in clock periods |
| sign | out | 1 | 1 when branch A trips last (C_A > C_B) |
| valid | out | 1 | one-cycle strobe; counts, sign and locked change with it |
| locked | out | 1 | the target lay inside the dead band before any clamp, the pulse did not clip, it counted at least 300 (60 % fill), and the next code equals this one; in single mode both branches, in differential mode with a pulse on both |

Codes start at 1 after every enable. A pulse's count is the longest run of high samples in its
500-sample window, so a glitch before or after the pulse changes nothing, and a run still high at
the window's end (and at least as long as any earlier one) is a clip. After each conversion the
code moves to round(code·400/count) when the exact target differs from the code by at least
0.625 in either direction, and every updated code is clamped to 2..63. A clip halves the code
(never below 1). An open sensor (2 pF of parasitic alone) can lock inside the range at some
corners, so a host compares the code with its sensor's expected range.

## Results

Every figure below comes from the CI run of commit 3efc31d (`bash .ci/run` in a fresh clone with
an empty HOME and the shared folder beside it, on 8 cores, with nothing else running), unless
its row names another run. Its `signoff run` ran every bench at typ (tt, 1.2 V, 27 C), slow (ss,
1.08 V, −20 C, res and cap wcs) and fast (ff, 1.32 V, 85 C, res and cap bcs), caught every
planted fault, and ended SIGNOFF PASS on all four configurations. The CI runs of commits 6c1930c,
0b2b94d, 5df0bd4 and 2cfdd2b gave every figure the same.

Every whole-circuit figure simulates the three drawn leaves as their Magic extractions
(capacitance only): the excitation buffer, the ladder array and the core. Only the wiring of the
analog top between them is still estimated. signoff labels these figures "schematic" because the
analog top and the logic drivers are schematics. To check that a run used the extractions, look
at the cells.spice of any run folder, for example
build/signoff/slitau/spec/lock/typ_csense_10p_diff_0/cells.spice, which names slitau_exbuf,
slitau_ladders and slitau_core as "extracted by Magic".

The column "before" gives the worst figure of each row in the CI run of commit bf60440, before
the benches were made cheaper. The lock, linearity, power and power-down decks did not change, and
their figures are the same. Offset now runs 5 conversions at reltol 5e-4 and moved by at most
0.01 % at 3σ. Sensitivity now takes C_node from a sensor step on the main top instead of two
reference tops, which reads C_own 4 fF lower at typ (756 against 760 fF) and moves the worst
figure by up to 0.06 %; the new figure is the better one, since the reference tops differed from
the main top. The model's figure moved with its repair (doc/notes/model-delay-and-ladder-share.md).

| Row | Limit | typ | slow | fast | Before (typ / slow / fast) | Source | Status |
|---|---|---|---|---|---|---|---|
| function_typ: settle_conversions, 2/10/50 pF, single and differential | ≤ 5 | 3 | | | 3 | extracted | met |
| settle: settle_conversions, same cases | ≤ 5 | 3 | 2 | 2 | 3 / 2 / 2 | extracted | met |
| settle_3 (stretch) | ≤ 3 | 3 | 2 | 2 | 3 / 2 / 2 | extracted | met |
| linearity: deviation from the best-fit line, % of T_on | ≤ 1 | 0.031 | 0.044 | 0.024 | 0.031 / 0.044 / 0.024 | extracted | met |
| offset: 10 pF pair, 3σ of 30 mismatch samples, % | ±3 | −1.48 / +1.54 | −1.49 / +1.55 | | −1.48 / +1.53, −1.49 / +1.55 | extracted | met |
| sensitivity (models configuration): worst of four ΔC, % | ±3 | −0.80 | −0.89 | −0.64 | −0.74 / −0.87 / −0.61 | extracted | met |
| power: analog supply, 50 pF on both branches, µW | ≤ 40 | 12.7 | | | 12.7 | extracted | met |
| powerdown: analog supply current with en low, nA | ≤ 200 | 3.9 | 0.43 | 107.1 | 3.9 / 0.43 / 107.1 | extracted | met |
| off_phase_pulse (project row): longest pwm pulse outside the on-phases, ns | ≤ 10 | 1.91 | 3.05 | 1.51 | 1.91 / 3.05 / 1.51 | extracted | met |
| model_agreement: model T_pw at 10 pF against one transistor conversion, % | ±2 | −0.04 | | | −1.26 | model and extracted | met |
| noise (stretch): input-referred at 10 pF, fF, estimate | ≤ 5 | 1.77 | | | 1.76 | model | met |
| rtl_bench: failures of the logic bench, 25 cases | 0 | 0 | | | 0 | RTL in Icarus, model | met |
| rtl_reset: outputs unknown after reset | 0 | 0 | | | 0 | RTL in Icarus | met |
| flow_routed: router violations | 0 | 0 | | | 0 | routed logic | met |
| flow setup slack at slow / fast, ns | ≥ 0 | | 4.37 | 4.74 | 4.37 / 4.74 | routed logic | met |
| flow hold slack at slow / fast, ns | ≥ 0 | | 0.278 | 0.118 | 0.278 / 0.118 | routed logic | met |

The stretch row settle_3 is judged on the sensors that were run, equal pairs of 2, 10 and 50 pF
at each corner. Some sensors between them take a fourth conversion, because their third code
lands at the edge of the dead band. In single mode the other branch's sensor can push it there
through the shared ex.

| Analog configuration, row | Limit | typ | slow | fast | Before | Status |
|---|---|---|---|---|---|---|
| slitau_core: sensitivity on the extracted core, worst of four ΔC, % | ±3 | −0.73 | −0.80 | −0.60 | −0.67 / −0.79 / −0.56 | met |
| slitau_ladders: linearity on the extracted array, % of T_on | ≤ 1 | 0.021 | 0.033 | 0.018 | 0.022 / 0.033 / 0.018 | met |
| slitau_exbuf: powerdown on the extracted buffer, nA | ≤ 200 | 4.4 | 0.50 | 111.5 | 4.4 / 0.50 / 111.5 | met |
| core_area, ladders_area, exbuf_area (stretch), µm² | | 5685 / 8997 / 273 | | | | printed |

The sensitivity row measures C_node of each branch in the same run and on the same analog top
(the Benches section below), so it judges the whole chain from the ladders to the XORs. Its
c_own_ff at the lock code is 756, 699 and 548 fF at typ, slow and fast, the two branches within
1 fF of each other, and the in-run fit (c_own_fit_ff) reads 16 to 27 fF more.

The core is 90.1 µm × 63.1 µm (it grew by 28.3 µm with the split-PMOS ladder switches), the
ladder array 160.4 µm × 56.1 µm and the buffer 26.0 µm × 10.5 µm. Branch B of the core is the
mirror image of branch A, and the first-stage devices of both comparators sit side by side at the
axis in one orientation with dummies at the row ends. In the array the units of A and B alternate
along both rows, with a dummy at each row end, and the taps of both branches leave along the
bottom edge. The pictures are generated by layout/render_png.py from the GDS of `make layout`.

![slitau_core layout](doc/slitau_core_layout.png)

![slitau_ladders layout](doc/plots/slitau_ladders_layout.png)

The range logic, routed at 100 MHz by the flow, holds 1834 cells with 27,916 µm² of standard cells
(fillers not counted) on a die of 329.5 µm square at 30 % utilisation (same CI run). Most of the
logic is the two 18-bit dividers and the code update. The setup slack at slow is set by the 5 ns
bound on the asynchronous inputs.

Lock in single mode, same run (settle conversion, final code and the fill of the last of ten
conversions; differential mode gave the same):

| Sensor | typ | slow | fast |
|---|---|---|---|
| 2 pF | 3, code 38, 80.2 % | 2, code 31, 79.3 % | 2, code 48, 80.5 % |
| 10 pF | 2, code 13, 81.2 % | 2, code 11, 79.1 % | 2, code 16, 78.9 % |
| 50 pF | 1, code 3, 80.2 % | 1, code 2, 63.9 % | 2, code 4, 85.7 % |

The model bench in the same run fits the comparator's delay on four ramps (t_fixed −4.7 ns,
t_slope 16.9 ns, p 0.22 at typ), and the 10 pF lock ramp, outside the fit, lies 1.03 ns from it.
It takes the closed switches over the levels that the ramp passes and the top's wires, and is
−0.04 % off the transistors at 10 pF, −0.30 % for 2 pF at code 1, +0.39 % for 2 pF at code 38 and
−0.06 % for 50 pF at code 3 (before its repair −1.26, −6.1, −0.95 and +0.08 %). Its C_own at the
10 pF lock code is 759 fF at typ, against the sensitivity bench's 756 fF. At slow and fast the
model bench (`signoff sim signoff/slitau.toml model --corner typ,slow,fast` on commit f602c3b,
build/datasheet/extra) gives 747 and 544 fF against 699 and 548 fF, so slow stays 6.9 % high after
three recorded attempts (pending list, doc/notes/model-delay-and-ladder-share.md). The same
bench finds the leakage at which a sensor first needs more than three conversions to lock: 2 pF
is the most sensitive, at 79.6, 3.12 and 354 MΩ at typ, slow and fast (model, within 0.4 % of a
transistor lock run at fast with 117 MΩ).

Block figures on the redrawn core and the drawn blocks (no row judges them; the budgets are the
architecture's block table). The core_comp rows come from `signoff sim signoff/slitau.toml
core_comp --corner typ,slow,fast` on the working tree of commit bf60440, the ladder, buffer and
switch rows from the benches on the extractions and schematics named, and the coefficients from
`signoff sim signoff/slitau.toml model coefficients --corner typ,slow,fast` on the three
extractions (working tree on top of commit 170dd02, build/datasheet/extra), except the supply
coefficients at slow and fast, which come from `signoff sim signoff/slitau.toml coefficients` at
slow and at fast on commit e831cdd.

| Figure | typ | slow | fast | Budget |
|---|---|---|---|---|
| comparator trip point in the core, share of VDD | 0.650 | 0.580 | 0.722 | 0.56 to 0.74 |
| comparator fixed delay in the extracted core, ns | 16.3 | 24.2 | 12.9 | ≤ 15 at slow, missed |
| comparator peak first-stage current, schematic, µA | 3.06 | 1.47 | 4.64 | ≤ 5 at fast and every crossing; 5.98 at ff, 1.32 V, −20 C, missed |
| ladder distributed capacitance a branch, extracted array, fF | 353.3 | 352.3 | 353.9 | ≤ 360 |
| ex output resistance high / low, extracted buffer, Ω | 300 / 166 | 342 / 203 | 267 / 166 | ≤ 500 at slow |
| break-before-make rst to ex / ex to rst, extracted buffer, ns | 0.97 / 0.95 | 1.37 / 1.38 | 0.74 / 0.66 | ≥ 0.3 at fast |
| open ladder-switch leakage, schematic, nA | 0.026 | 0.0043 | 0.854 | ≤ 1 at fast |
| ladder-switch on-resistance at mid-rail, schematic, Ω | 628 | 1765 | 410 | ≤ 2000 at slow |
| single mode, code 13, 10 pF: T_pw supply coefficient, %/V | +40.6 | +44.2 | +36.3 | stated in the datasheet |
| single mode, code 13, 10 pF: T_pw temperature coefficient, ppm/K | −872 | −914 | −814 | stated in the datasheet |

A 2 pF sensor at ss, 1.08 V, 85 C with bcs passives, the case that the ladder's capacitance budget
protects, locks at code 60 (80.7 %) on the three extractions (`signoff sim benches/crossings.toml
lock --corner slow_bcs_hot --at csense=2p --at diff=0` on commit bf60440's working tree), within
the 61 that the architecture allows. The crossings of the supply and temperature ranges, with
every block budget, are in doc/crossings.md, and the corner and mismatch figures in
doc/corners.md.

### Run time

One run of each class at slow, one after another on one core of an otherwise idle machine, apart
from a 16 s pytest run during the lock run (ngspice 45,
one thread, `/usr/bin/time` around ngspice in a copy of its `signoff sim` run folder, and around
`signoff sim` for the model bench), on the decks of commit f602c3b with the three leaves
extracted (build/prof/cpu):

| Run at slow | CPU, s | Points accepted / rejected | Budget | Status |
|---|---|---|---|---|
| lock, 50 pF, single mode, 103 µs | 68.4 | 8087 / 797 | ≤ 60 s | missed, three attempts |
| offset, one mismatch sample (seed 1), 5 conversions | 53.1 | 5252 / 943 | ≤ 40 s | missed, four attempts |
| sensitivity, ΔC = +250 fF with its C_node step, 6 conversions | 88.6 | 8349 / 2082 | ≤ 1.5 lock runs (102.6 s) | met, 1.30 |
| linearity, fifteen transients at code 4 | 153.5 | | | |
| model bench | 103.8 | | | |

About 70 % of a whole-circuit run is the PSP model's evaluation of about 400 transistors, so
the cost follows the transistor count times the Newton iterations. The redrawn core's extraction
(300 transistors, one per drawn finger, against 210 in its schematic) raised it from 44 s, not
the ladder array. The offset deck went from 7 conversions at reltol 1e-4 (100.0 s) to 5
conversions at reltol 5e-4, which moved none of five samples at slow by more than 0.001 % of T_pw
in the study, and none of the CI run's 60 samples by more than 0.011 % against the old deck. The levers that
would bring the lock run under 60 s each moved a figure or gained nothing
(doc/notes/lock-run-cost.md), so both budgets stay on the pending list.

CI as a whole took 1189 s (19.8 minutes) in the run of commit 3efc31d, on 8 cores with nothing
else running, against the 20 minutes that the three drawn leaves may take. The same work took
1218 s in the run of commit 6c1930c, 1352 s (22.5 minutes) in the run of commit 0b2b94d, whose
flow runs on four threads, and 1287 s in the run of commit 5df0bd4, which changed only documents
and the pending list; every figure of the four runs was the same, but each
simulation took 10 to 40 % longer in the run of 0b2b94d, so the machine's own speed moves CI by about
two minutes and the 20 minutes are met only on a good run (pending list). Each run spends about
45 s on the build, the layout and the 439 pytest cases, then runs the four configurations side
by side, each with its own wall time as `make check` prints it. In the runs up to commit 468646b
the drawn blocks' configurations ran at nice 10.

| Configuration | 3efc31d, s | 6c1930c, s | 0b2b94d, s | 5df0bd4, s | 468646b, s | 2cfdd2b, s | Of which (3efc31d) |
|---|---|---|---|---|---|---|---|
| signoff/slitau.toml | 1145 | 1182 | 1315 | 1239 | 2263 | 2371 | rows 1052, planted faults 92 |
| signoff/slitau_core.toml | 1002 | 1011 | 1186 | 1135 | 2030, FAIL | 766 | DRC, LVS and PEX, sensitivity rows 996, planted fault 6 |
| signoff/slitau_ladders.toml | 987 | 996 | 1159 | 1117 | 1889, FAIL | 699 | DRC, LVS and PEX, linearity rows 980, planted fault 6 |
| signoff/slitau_exbuf.toml | 102 | 97 | 94 | 113 | 206 | 47 | DRC, LVS and PEX, powerdown rows 83 |
| CI as a whole | 1189 | 1218 | 1352 | 1287 | not printed | 2453 | |

The runs of commits 468646b and 2cfdd2b were made on a slower machine, on which
signoff/slitau.toml took twice its earlier time with the same figures. At nice 10 the drawn
blocks' runs reached signoff's time-out of an ngspice run in the run of 468646b, so every
configuration now runs at one priority (doc/notes/check-priority-timeouts.md). The run of
2cfdd2b ended SIGNOFF PASS on all four in 2453 s, over the 20 minutes (pending list).

The run before 3efc31d (commit 4fad125, the same benches with the four configurations at one
priority and the logic bench's three corners one after another) took 1435 s, and the last CI run
of the two-top sensitivity deck and the 7-conversion offset deck took 2533 s. signoff runs the
rows in the order of the limits file, so the flow, the logic bench and the model start last, and
the flow is the tail of the run.

Design failures met on the way, with their causes and fixes, are in doc/notes/. The reviews of
the plan and of the landings are in doc/design_review.rst.

## Release

A release needs `signoff run --release` to end SIGNOFF PASS on every configuration in signoff/.
What stands in the way is the pending list: the analog macro slitau_afe, whose drawn top and
configuration are not built yet, three budgets of the architecture that no row judges (the
comparator's fixed delay at slow, its first-stage peak current at ff, 1.32 V and −20 C, and the
CPU time of one lock run and one offset sample, and CI's 20 minutes), and the model's C_own at slow, 6.9 % above the
sensitivity bench against the 2 % aimed at. `signoff run --release` has not been run.

## Using it

| Command | What it does |
|---|---|
| `make typ` | builds the range logic for d_cosim and the layout, then runs the whole front end at typ for 2, 10 and 50 pF, printing T_pw, fill and code for each conversion |
| `make test` | sets up build/venv (NumPy, pytest, Matplotlib and cocotb 2.1.0 from PyPI) and runs the pytest cases |
| `make check` | builds everything from source, runs `make test`, then `signoff run` on each configuration in signoff/, side by side at one priority, and prints each log with its exit code and wall time |
| `make layout` | draws every drawn block, layout/CELL.tcl into build/layout/CELL/ (.mag and GDS): slitau_core, slitau_ladders, slitau_exbuf |
| `make pex` | extracts the drawn blocks (`signoff extract` of each analog configuration) into build/extracted |
| `make layout-png` | redraws doc/slitau_core_layout.png from the GDS |
| `make corners` | `make typ` at typ, slow and fast (doc/corners.md) |
| `make mc` | the offset bench's 30 fixed-seed mismatch samples at typ and slow, each sample's offset and the 3σ figure (doc/corners.md) |
| `make crossings` | block benches, lock (2 to 50 pF) and powerdown at the crossings of the supply and temperature ranges, outside CI (doc/crossings.md) |
| `make model` | the model bench at typ, slow and fast, then the model's lock trajectories for 2, 3.3, 10, 22 and 50 pF beside the transistor lock runs that exist in build/ |
| `make flow` | the OpenROAD flow of slitau_ctrl into build/flow, with a picture of the routed block |
| `make datasheet` | `signoff run` of every configuration, the model and coefficients benches at three corners, then doc/datasheet.md and its plots in doc/plots from those runs |

`.ci/run` installs what these use and calls `make check`. Every make target puts build/venv
first on PATH, so the sign-off post commands use its Python. Running `signoff` by hand needs
`make venv` first and build/venv/bin on PATH.

The project needs these tools on the path:

- `signoff`, the sign-off command, which judges the benches against the specification's limits.
  Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is on the pending list in signoff/pending.
- ngspice 45 with XSPICE d_cosim and `ngspice vlnggen`, and Verilator, for the range logic in
  the whole-circuit benches.
- Icarus Verilog 13 (iverilog, vvp) for the logic bench and the reset test.
- OpenROAD-flow-scripts under $FLOW_HOME with its ihp-sg13g2 platform, and openroad and yosys on
  the path, for the flow.
- Magic and KLayout for the drawn core, and $PYTHON_EXE with the klayout module for the layout
  pictures.
- The IHP SG13G2 kit under $PDK_ROOT (sg13_lv devices, rhigh, sg13g2_stdcell, Magic tech files).
- Python 3.11 with its venv module (Debian's python3-venv), and PyPI on the first run.
- GNU make and patch.

## Benches

| Bench | File | Prints |
|---|---|---|
| lock | benches/lock.sp | per-conversion T_pw, fill and codes; settle_conversions; off_phase_pulse_ns |
| linearity | benches/linearity.sp | deviation_pct at code 4, points from 10 % to 90 % of T_on |
| offset | benches/offset.sp | offset_pct from the pwm_a and pwm_b falling edges, 5 conversions at reltol 5e-4 |
| sensitivity | benches/sensitivity.sp | gain_error_pct, diff_skew_ns, c_own_ff with c_node_a_ff and c_node_b_ff from a 0.5 pF step of both sensors, c_own_fit_ff, 6 conversions |
| power | benches/power.sp | analog_uw over conversions 6 to 8 of 8 |
| powerdown | benches/powerdown.sp | idd_na from a transient with en low |
| core_comp | benches/core_comp.sp | trip point and fixed delay of both comparators inside the core |
| comp, xor, exbuf, reset, ladder_sw, ladder | benches/*.sp | block figures against the architecture's budgets |
| coefficients | benches/coefficients.sp | single mode's supply coefficient (%/V) and temperature coefficient (ppm/K) of T_pw at code 13 with 10 pF |
| model | `python3 -m slitau.model bench`, decks in benches/model/ | the model's parameters and delay fit, its trajectories, tpw_error_pct against one transistor conversion at 10 pF, the same at code 1 with 2 pF and at the 2 and 50 pF lock codes, c_own_codeN_ff, noise_ff |
| rtl | `python3 -m slitau.rtl_bench`, cases in benches/rtl/ | failures of the cocotb logic bench around the model, in Icarus |
| rtl_reset | `python3 -m slitau.rtl_reset`, benches/rtl/reset_tb.sv | unknown_outputs after reset, in Icarus |
| flow | `bash flow/run.sh` | route_violations, setup and hold slack at slow and fast, logic_area_um2, cell_count |

The whole-circuit benches run slitau_ctrl in ngspice through d_cosim (benches/logic.inc), with
a 100 MHz event-domain clock, kit sg13g2_buf_1 drivers on a logic supply of their own, and the
analog blocks on vdda. Every logic output that reaches the analog also drives a marker bridge
that sets a breakpoint 10 ps after its edge (doc/notes/cosim-timestep.md). The wrapper
rtl/slitau_cosim.sv moves sign and locked to the clock edge on which the codes change and
turns valid into valid_toggle, a level that flips once per conversion, because d_cosim drops
output changes when two clock edges of one analog step change outputs
(doc/notes/cosim-lost-outputs.md). Every configuration uses the KLU solver
(doc/notes/solver-operating-point.md). The pulse extractor, `python3 -m slitau.pulses`, reads
the saved waveforms and prints the figures. In every whole-circuit run it checks that each code
follows the range logic's update rule from the pulses before it (a count may be off by one
sample), so a code that d_cosim lost, or a damaged code column, fails the run. It also fails,
with a message naming the file and the cause, on bytes that are not text, a byte-order mark, a
last line without its newline, a time step longer than the bench's largest, a file that ends
less than 1 µs after its last ex fall, an ex that is inverted or is not the excitation, an
on-phase more than 20 ns from 5 µs, logic levels that don't fit the given VDD, or a conversion
count other than the bench's (doc/notes/extractor-damaged-files.md).

The sensitivity row compares the differential ΔT/T̄ of the ΔC pair with ΔC/C_node, where C_node
of each branch is measured in the same run on the same analog top. After lock and the two
measured conversions, both sensors step up by 0.5 pF in the off-phase while reset holds the
sense nodes at ground, and a sixth conversion runs at the lock code. With t₁ and t₂ the times at
which a sense node crosses 0.9 of its trip voltage in the last measured and the stepped
conversion, C_node = 0.5 pF·t₁/(t₂ − t₁) at that branch's sensor, and ±ΔC/2 is taken off for
10 pF. The extractor fails a run whose stepped conversion runs at another code, or whose step
moves while a sense node is more than 1 mV from ground. The row therefore sees anything ahead of
the comparators that makes the branches differ, as well as the comparators, XORs and delay: a
scratch copy of the deck with 10 fF more on sense_a printed −3.97 % more at −250 fF and +1.98 %
more at +500 fF at typ (doc/notes/sensitivity-node-capacitance.md). The old
in-run fit is printed beside it as c_own_fit_ff, and the datasheet tabulates the model's C_own
per code and corner for a host that turns ΔT/T̄ into ΔC.

The block benches are not run by `signoff run`, because no row names them. They run in
`make crossings` and with `signoff sim`.

### Model

slitau/model.py computes T_pw = τ·ln(1/(1−α)) + t_d, with τ = (R_ladder + R_switches + R_out)·C_node,
C_node the sensor, the 2 pF parasitic, the core's own sense node and an Elmore share of the ladder
and switch capacitances, and t_d = t_fixed + t_slope·(1 V/µs / slope)^p, where the slope at the trip
point is VDD·(1−α)/τ. The delay law is fitted on four ramps of the delay deck (code 1 with 2, 10
and 50 pF and a slow 50 pF ramp with a 20 µs on-time), and the 10 pF lock ramp, outside the fit,
prints its residual (doc/notes/model-delay-and-ladder-share.md). It counts the pulse in 10 ns samples and updates the code in the
same integer arithmetic as the range logic, so it runs whole lock trajectories. Its model bench
takes every parameter from block simulations at the corner (benches/model/blocks.sp and
ramp.sp), through the netlists that signoff gives it, so the core is its extraction. It then
simulates one conversion of the analog top at 10 pF at the model's lock code and prints the
model's error against it, and does the same for 2 pF at code 1 and for 2 and 50 pF at their lock
codes. The noise figure is an estimate: a .noise run of the comparator's first
stage and the ladder at the trip bias gives the input noise voltage, which the ramp slope turns
into jitter and the model into femtofarads. The .noise deck selects the sparse solver after
signoff's header, because ngspice refuses .noise under KLU. The model's c_own_ff is the core's
sense node alone (about 130 fF); its c_own_codeN_ff adds the top's wire and the ladder's share at
code N, read as the sensitivity bench reads it, and c_own_lock_ff is that figure at the 10 pF
lock code. The closed switches' resistance and capacitance are taken at the levels that the ramp
passes (a DC sweep of the closed switches and a slow ramp of every core port in the blocks deck),
and the ramp time is integrated over those levels. A resistor across the sensor bends the ramp
towards V_ex·R_leak/(R + R_leak), and the bench prints leak_3conv_2p_mohm (and 10p, 50p), the
largest leakage resistance at which that sensor needs more than three conversions to lock
(doc/notes/model-delay-and-ladder-share.md).

### Logic bench and reset test

The logic bench (benches/rtl/) runs slitau_ctrl in Icarus under cocotb. A front end in Python
drives pwm_a, pwm_b and pwm_diff as the XORs would, with widths from the model at the code that
the logic puts out, and a monitor checks every valid against the model: counts, the new codes
and locked by the model's update rule, sign, and the pairing of codes with counts. The model's
parameters for typ, slow and fast come from the same block simulations, run by the bench itself
with each corner's models. The cases are listed in benches/rtl/cases.txt, and a case of our own
that fails stays in and is listed in benches/rtl/known_misses.txt (none at present). The runner
prints `failures = N` and fails on a missing or garbled results file, a case that did not run or
an error of the bench itself. The reset test starts every input unknown, resets, and counts the
output bits that are ever unknown over three conversions after the release.

### Flow

flow/run.sh runs the kit's stock OpenROAD-flow-scripts on slitau_ctrl at 100 MHz with the slow
and fast Liberty corners, a 5 % derate (early 0.95, late 1.05) and a hold margin of 0.1 ns, to a
routed and filled block. flow/figures.tcl then reads the routed database with one corner loaded
at a time, extracts its parasitics, and prints the slacks and the router's violation count. The
asynchronous inputs (pwm, diff, en, rst_n) each enter a synchroniser, so they are held to half a
period and not checked for hold. The flow's own `make lvs` fails as installed and is not used.

Planted faults, each a patch under tests/faults/ applied by signoff to a copy of the project:

| Fault | Configuration | Caught by |
|---|---|---|
| afe_ladder_tops_on_supply: the ex ends of both ladders wired to vdda in the analog top | signoff/slitau.toml | row powerdown (each branch draws about VDD over the full-scale resistance with en low) |
| switch_pmos_gate_on_gn: the gate of a ladder-switch PMOS half drawn onto the gn track | signoff/slitau_core.toml | lvs |
| ladders_unit_crossed: one unit of branch A drawn into branch B's string | signoff/slitau_ladders.toml | lvs |
| afe_code_bit_order: code bits 0 and 1 of branch A swapped on the core's instance line in the analog top | signoff/slitau.toml | row model_agreement (the model's block characterisation doesn't see it) |
| ctrl_sign_swapped: the sign register compares the counts the wrong way round | signoff/slitau.toml | row rtl_bench |

The buffer's earlier planted fault, its rst pull-down gated from rsts, was a schematic patch. Once
every bench simulated the buffer's extraction it could no longer act, and the same slip can't be
drawn without a redraw of that column, because the column's two gates share their poly. It was
replaced by afe_ladder_tops_on_supply, a slip in the analog top, which is still a schematic.
