<!-- @GENERATED@ -->
# Slitau datasheet

Slitau turns the capacitance of two grounded MEMS sensors into pulse widths on IHP SG13G2 (sg13_lv devices, 1.2 V). Each branch charges its sensor from a buffered 100 kHz excitation through a 6-bit rhigh ladder. An inverter comparator trips at about 0.65·VDD, and an XOR against the excitation gives a pulse of width T_pw = R·C·ln(1/(1−α)) + t_d. The range logic counts every pulse with the 100 MHz clock and sets the next ladder code so that the pulse fills 80 % of the 5 µs on-time. The search restarts at the lowest code after every enable, so a host that powers the sensor down between readings needs no retuning. Every sensor from 2 to 50 pF beside 2 pF of parasitic settles within five conversions.

In differential mode both branches share one code, set by the larger pulse, and the XOR of the two comparators gives the difference pulse, with sign telling which branch tripped last.

## Pins

The IP is two parts that the integrator places side by side: the analog top slitau_afe (the excitation buffer, the ladder array and the core, each drawn) and the range logic slitau_ctrl on sg13g2_stdcell.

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
| locked | slitau_ctrl | out | 1 | The last target lay inside the dead band before any clamp, the pulse did not clip and filled at least 60 %, and the next code equals this one. In differential mode both branches must have had a pulse |

A host reads a conversion at each valid. The node capacitance of a branch is about count·10 ns / (R(code)·ln(1/(1−α))) after t_d is taken off, with R(code), α and t_d from the model (slitau/model.py) at the operating corner. An open sensor can read as locked inside the range at some corners, so a host compares the code with its sensor's expected range. Code 1 never reads as locked, because the clamp always moves it to 2.

## Own node capacitance

In differential mode ΔT/T̄ equals ΔC/C_node, where C_node is the sensor, the 2 pF of parasitic and the IP's own capacitance C_own on the sense node. C_own is the core's own sense node, the analog top's wire on it and the Elmore share of the ladder, switch and tap capacitance, so it depends on the code. The table gives the model's C_own at each code, from the model bench at each corner (model, on the extracted blocks). The model takes the closed switches' resistance and capacitance at the levels that the ramp passes and reads C_own as the sensitivity bench does, from the ramp to 0.9 of the trip with 10 pF on both branches stepping together, so that a host can turn ΔT/T̄ into ΔC.

@OWN_CAPACITANCE@

At the lock code of a 10 pF pair the sensitivity bench measures C_own directly (c_own_ff, the mean of both branches): 756 fF at typ (code 13), 699 fF at slow (code 11) and 548 fF at fast (code 16), from `signoff sim signoff/slitau.toml sensitivity` at each corner with the bench of commit f602c3b on the three extractions. The model gives 759, 747 and 544 fF for the same codes (model bench of commit f602c3b at each corner). At slow the model lies 7 % above the bench, while the same measurement made on the analog top alone with ideal sources gives 737 fF, so part of the difference lies outside the model. A host that needs ΔC to better than about 1 % should calibrate C_own at its operating code, for example with a known ΔC.

The sensitivity row judges the whole chain against this. Its bench locks a 10 pF ± ΔC/2 pair, measures two conversions, then steps both sensors up by 0.5 pF while reset holds the sense nodes at ground and runs one more conversion at the same code. C_node of each branch follows from the two ramps of that branch, timed to 0.9 of the trip voltage, and the row compares the differential ΔT/T̄ of the ΔC pair with ΔC/C_node. Any asymmetry between the branches ahead of the comparators, in the ladders, the wiring or the sense nodes, shows in the row: 10 fF more on sense_a moved the figure by −4.0 % at −250 fF and +2.0 % at +500 fF in a scratch run at typ.

## Sensor leakage

A leaky sensor, modelled as a resistor across it, bends the ramp towards V_ex·R_leak/(R + R_leak), so the pulse grows faster than the code and the range logic's linear update overshoots. The table gives the largest leakage resistance at which the lock takes more than three conversions at some clock phase, from the model bench at each corner (model, on the extracted blocks). A sensor whose leakage resistance lies above the figure can still take a fourth conversion in a narrow window where its lock code sits at the edge of the dead band. The model's pulse widths lie within 0.4 % of a transistor lock run at fast with 2 pF and 117 MΩ.

@LEAKAGE@

The 2 pF sensor is the first to slow down at every corner. Its figure is the least certain, because its lock code sits close to the edge of the dead band at typ and fast, and there a pulse change of a few tenths of a percent adds a conversion.

## Single mode against supply and temperature

In single mode T_pw follows the supply through the comparator's trip point and the temperature through rhigh and the trip point. The coefficients bench runs one conversion at code 13 with 10 pF at 1.08, 1.2 and 1.32 V (27 C) and at −20, 27 and 85 C (1.2 V), within each corner's process and passives.

@COEFFICIENTS@

At the typical corner 1 mV of supply moves T_pw by about 0.04 %, which a 10 pF sensor reads as about 5 fF. Where that matters the host uses the differential mode, in which both branches move together, or keeps one branch on a reference capacitor and reads the other against it.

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

Every row of the specification, with the project's own row for the off-phase pulse and the rows of the drawn leaves. Transistor figures come from the whole circuit with the range logic in ngspice through d_cosim. The excitation buffer, the ladder array and the core are their Magic extractions (capacitance only) in every transistor bench, while the wiring of the analog top between them stays estimated.

@ROWS@

The stretch row settle_3 is judged on the sensors that were run, equal pairs of 2, 10 and 50 pF at each corner. Some sensors between them take a fourth conversion, because their third code lands at the edge of the dead band. In single mode the other branch's sensor can push it there through the shared ex.

## Area

| Part | Area | Source |
|---|---|---|
| Drawn core (comparators, reset switches, XORs, ladder switches) | @CORE_AREA@ µm² | bounding box of the Magic layout |
| Ladder array (both branches, 126 units and dummies) | @LADDERS_AREA@ µm² | bounding box of the Magic layout |
| Excitation buffer | @EXBUF_AREA@ µm² | bounding box of the Magic layout |
| Range logic, routed | @LOGIC_AREA@ µm² of standard cells, @CELL_COUNT@ cells | OpenROAD flow at 100 MHz |

The analog top that places the three leaves is not drawn yet, so the analog macro's area is not given.

## Curves

The plots below are generated files, drawn by slitau/datasheet.py (`make datasheet`) from the run named under Results. The own-capacitance and leakage tables at slow and fast and the coefficients come from @EXTRA_SOURCE@. The layout pictures are drawn by KLayout from the GDS of `make layout` and of the flow.

![T_pw against sensor capacitance at code 4](plots/tpw_against_c.png)

![Lock trajectories for 2, 10 and 50 pF](plots/lock_trajectories.png)

![Offset of 30 mismatch samples](plots/offset_samples.png)

![Sensitivity error against ΔC](plots/sensitivity_error.png)

![Drawn core](slitau_core_layout.png)

![Ladder array](plots/slitau_ladders_layout.png)

![Excitation buffer](plots/slitau_exbuf_layout.png)

![Routed range logic](plots/slitau_ctrl_routed.png)
