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
| slitau_comp | analog/slitau_comp.spice | long-channel first stage skewed for a high trip point, second inverter, output buffer |
| slitau_xor | analog/slitau_xor.spice | static CMOS XOR, symmetric in its inputs |
| slitau_core | analog/slitau_core.spice | both comparators, reset switches, ladder switches and the three XORs |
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

Every figure below comes from the schematic (no block is drawn yet), with junction areas and
estimated wire loads. The row figures come from the CI run of commit 71772d5, that is
`bash .ci/run`, whose `signoff run signoff/slitau.toml` ran every bench at typ (tt, 1.2 V,
27 C), slow (ss, 1.08 V, −20 C, res and cap wcs) and fast (ff, 1.32 V, 85 C, res and cap bcs).
That run ended SIGNOFF OPEN: every row that was measured is met, and what is not built yet
stands in signoff/pending.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| function_typ: settle_conversions, 2/10/50 pF, single and differential | ≤ 5 | 3 | | | met |
| settle: settle_conversions, 2/10/50 pF, single and differential | ≤ 5 | 3 | 3 | 2 | met |
| settle_3 (stretch) | ≤ 3 | 3 | 3 | 2 | met |
| linearity: deviation from the best-fit line, % of T_on | ≤ 1 | 0.025 | 0.037 | 0.019 | met |
| offset: 10 pF pair after lock, 3σ of 30 mismatch samples, % | ±3 | −1.38 / +1.25 | −1.48 / +1.32 | | met |
| sensitivity: gain error over ±500 fF about 10 pF, worst of four, % | ±3 | −0.35 | −0.50 | −0.30 | met |
| power: analog supply, 50 pF on both branches, µW | ≤ 40 | 12.7 | | | met |
| powerdown: analog supply current with en low, nA | ≤ 200 | 4.5 | 0.41 | 166 | met |
| model_agreement, noise | | | | | not built yet |
| rtl_bench, rtl_reset, flow_* | | | | | not built yet |

Lock in single mode, same run (final code and the fill of the last of ten conversions):

| Sensor | typ | slow | fast |
|---|---|---|---|
| 2 pF | code 39, 81.2 % | code 34, 80.8 % | code 48, 79.5 % |
| 10 pF | code 13, 79.6 % | code 11, 77.8 % | code 16, 77.6 % |
| 50 pF | code 3, 79.3 % | code 2, 63.1 % | code 4, 84.7 % |

The 2 pF sensor locks at typ at code 39, well clear of the end stop, and fills 79.5 % at fast.
At slow a 50 pF sensor can only choose between code 2 (63 %) and code 3 (about 95 %, scaled from code 2), so it
stays at code 2; the lock judge accepts fills down to 60 %. The differential runs give the same
codes and fills within 0.01 %.

Block benches, `signoff sim signoff/slitau.toml comp xor --corner typ,slow,fast` on commit
71772d5 (these figures are printed for the datasheet and judged by no row):

| Figure | typ | slow | fast | Budget |
|---|---|---|---|---|
| comparator trip point, share of VDD | 0.649 | 0.580 | 0.722 | 0.65 typ, ≥ 0.62 fast, ≤ 0.72 slow |
| comparator fixed delay, ns | 14.2 | 19.2 | 12.6 | ≤ 15 at slow, missed |
| comparator input capacitance, fF | 115 | 103 | 124 | ≤ 150 |
| comparator peak first-stage current, µA | 3.06 | 1.47 | 4.64 | ≤ 5 at fast |
| XOR delay, ns | 0.19 | 0.60 | 0.09 | ≤ 2 |
| XOR width minus edge separation, a first / b first, ns | +0.05 / −0.07 | −0.23 / +0.23 | +0.19 / −0.22 | ±0.3 at slow |

One whole-circuit lock run (slow, 50 pF, single mode, 103 µs) took 39.3 s of CPU on one thread
(ngspice 45, num_threads = 1, run alone with `/usr/bin/time`). The CI run of commit 71772d5 took
676 s in all on 8 cores, of which 655 s were the sign-off benches.

Design failures met on the way, with their causes and fixes, are in doc/notes/. The review of
the plan is in doc/design_review.rst.

## Using it

| Command | What it does |
|---|---|
| `make typ` | builds the range logic for d_cosim and runs the whole front end at typ for 2, 10 and 50 pF, printing T_pw, fill and code for each conversion |
| `make check` | builds everything from source, runs the pytest cases of the pulse extractor, then `signoff run` on each configuration in signoff/ |

`.ci/run` installs what these use and calls `make check`.

The project needs these tools on the path:

- `signoff`, the sign-off command, which judges the benches against the specification's limits.
  Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
  is on the pending list in signoff/pending.
- ngspice 45 with XSPICE d_cosim and `ngspice vlnggen`, and Verilator, for the range logic in
  the whole-circuit benches.
- The IHP SG13G2 kit under $PDK_ROOT (sg13_lv devices, rhigh, sg13g2_stdcell).
- Python 3.11 with NumPy for the pulse extractor, and pytest for its tests.
- GNU make.

## Benches

| Bench | File | Prints |
|---|---|---|
| lock | benches/lock.sp | per-conversion T_pw, fill and codes; settle_conversions |
| linearity | benches/linearity.sp | deviation_pct at code 4, points from 10 % to 90 % of T_on |
| offset | benches/offset.sp | offset_pct from the pwm_a and pwm_b falling edges |
| sensitivity | benches/sensitivity.sp | gain_error_pct, diff_skew_ns, c_own_ff |
| power | benches/power.sp | analog_uw over conversions 6 to 8 |
| powerdown | benches/powerdown.sp | idd_na from a transient with en low |
| comp, xor | benches/comp.sp, benches/xor.sp | block figures |

The whole-circuit benches run slitau_ctrl in ngspice through d_cosim (benches/logic.inc), with
a 100 MHz event-domain clock, kit sg13g2_buf_1 drivers on a logic supply of their own, and the
analog blocks on vdda. The pulse extractor, `python3 -m slitau.pulses`, reads the saved
waveforms and prints the figures.
