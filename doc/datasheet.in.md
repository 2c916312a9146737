<!-- @GENERATED@ -->
# Slitau datasheet

Slitau turns the capacitance of two grounded MEMS sensors into pulse widths on IHP SG13G2 (sg13_lv devices, 1.2 V). Each branch charges its sensor from a buffered 100 kHz excitation through a 6-bit rhigh ladder. An inverter comparator trips at about 0.65·VDD, and an XOR against the excitation gives a pulse of width T_pw = R·C·ln(1/(1−α)) + t_d. The range logic counts every pulse with the 100 MHz clock and sets the next ladder code so that the pulse fills 80 % of the 5 µs on-time. The search restarts at the lowest code after every enable, so a host that powers the sensor down between readings needs no retuning. Every sensor from 2 to 50 pF beside 2 pF of parasitic settles within five conversions.

In differential mode both branches share one code, set by the larger pulse, and the XOR of the two comparators gives the difference pulse, with sign telling which branch tripped last.

## Pins

The IP is two parts that the integrator places side by side: the analog top slitau_afe (excitation buffer, two ladders and the drawn core) and the range logic slitau_ctrl on sg13g2_stdcell.

| Pin | Part | Dir | Width | Meaning |
|---|---|---|---|---|
| vdda, vss | slitau_afe | supply | 1 each | Analog supply 1.08 to 1.32 V and ground |
| en | both | in | 1 | Enable, asynchronous. Low powers the analog down and clears the logic |
| sense_a, sense_b | slitau_afe | inout | 1 each | Sensor nodes, each to a grounded sensor |
| exc | ctrl → afe | internal | 1 | Excitation, 500 clock periods low then 500 high |
| ca0..ca5, cb0..cb5 | ctrl → afe | internal | 6 each | Ladder codes (code_a, code_b) |
| pwm_a, pwm_b, pwm_diff | afe → ctrl | internal | 1 each | Pulses from the XORs |
| ex | slitau_afe | out | 1 | Buffered excitation, for observation only |
| clk | slitau_ctrl | in | 1 | 100 MHz counter clock |
| rst_n | slitau_ctrl | in | 1 | Asynchronous reset, active low |
| diff | slitau_ctrl | in | 1 | 0 for two single channels, 1 for differential. A change restarts the search |
| count_a, count_b, count_diff | slitau_ctrl | out | 9 each | Last pulse widths in clock periods |
| code_a, code_b | slitau_ctrl | out | 6 each | Ladder codes, held for the cycle after valid |
| sign | slitau_ctrl | out | 1 | 1 when branch A trips last (C_A > C_B) |
| valid | slitau_ctrl | out | 1 | One-cycle strobe, counts, sign and locked change with it |
| locked | slitau_ctrl | out | 1 | The last target lay inside the dead band before any clamp, the pulse did not clip and filled at least 60 % |

A host reads a conversion at each valid. The node capacitance of a branch is about count·10 ns / (R(code)·ln(1/(1−α))) after t_d is taken off, with R(code), α, t_d and the IP's own capacitance from the model (slitau/model.py) at the operating corner. An open sensor can read as locked inside the range at some corners, so a host compares the code with its sensor's expected range.

## Operating conditions

| Quantity | Range |
|---|---|
| Supply (vdda and the logic supply) | 1.08 to 1.32 V |
| Temperature | −20 to 85 C |
| Sensor | 2 to 50 pF, beside 2 pF of parasitic on each sense node |
| Clock | 100 MHz |
| Excitation | 100 kHz, 50 % duty (T_on = 5 µs), made by the logic |

The corners are typ (tt, 1.2 V, 27 C, typical passives), slow (ss, 1.08 V, −20 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives).

## Results

Every row of the specification, with the project's own row for the off-phase pulse and the rows of the drawn core. Transistor figures come from the whole circuit with the range logic in ngspice through d_cosim. The drawn core is its Magic extraction (capacitance only) in every transistor bench, while the excitation buffer and the ladders stay schematic.

@ROWS@

## Area

| Part | Area | Source |
|---|---|---|
| Drawn core (comparators, reset switches, XORs, ladder switches) | @CORE_AREA@ µm² | bounding box of the Magic layout |
| Range logic, routed | @LOGIC_AREA@ µm² of standard cells, @CELL_COUNT@ cells | OpenROAD flow at 100 MHz |

The ladder resistors and the excitation buffer are not drawn yet, so the whole IP's area is not given.

## Curves

The plots below are generated files, drawn by slitau/datasheet.py (`make datasheet`) from the run named under Results. The layout pictures are drawn by KLayout from the GDS of `make layout` and of the flow.

![T_pw against sensor capacitance at code 4](plots/tpw_against_c.png)

![Lock trajectories for 2, 10 and 50 pF](plots/lock_trajectories.png)

![Offset of 30 mismatch samples](plots/offset_samples.png)

![Sensitivity error against ΔC](plots/sensitivity_error.png)

![Drawn core](slitau_core_layout.png)

![Routed range logic](plots/slitau_ctrl_routed.png)
