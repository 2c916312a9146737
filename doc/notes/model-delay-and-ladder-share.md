# Model: delay against ramp slope, and the ladder's share from the unit array

## Delay fit

The model used to take one t_d, measured on the 10 pF lock ramp. Every lock ramp at the 5 µs
span has nearly the same slope at the trip point (0.11 V/µs at typ), so that figure was right at
lock and wrong elsewhere: at code 1 the model was 12.3 % long with 2 pF and gave a second code of
25 where the transistors gave 31. The model now fits t_d on four ramps of the delay deck
(benches/model/delay.sp): code 1 with 2, 10 and 50 pF, and 50 pF at the code that fills 80 % of a
20 µs on-time, which is as slow as a lock ramp at the longest span. The slope at the trip point
comes from the time constant between two levels 60 and 20 mV below it, read before the first
stage's kickback reaches the node. The 10 pF lock ramp stays out of the fit, and the model bench
prints its residual.

At typ (model bench on the working tree on top of commit 9a63a7d, core extracted, the rest
schematic) the delays were 8.25, 11.54, 18.05 and 32.62 ns at 3.21, 1.19, 0.29 and 0.027 V/µs. A
fixed part plus a term in 1/slope, the law of a single-pole first stage, missed them by up to
4.5 ns and the lock ramp by 6.5 ns. The stage sits between that and a slow stage that integrates
the ramp (a term in 1/√slope), and the points follow a lower power still. The fit is therefore
t_d = t_fixed + t_slope·(1 V/µs / slope)^p, with p chosen from 0.05 to 1 in steps of 0.01 and the two
linear terms by least squares. At typ it gives t_fixed = −11.2 ns, t_slope = 23.6 ns and p = 0.17,
within 0.16 ns of each of the four ramps and 0.49 ns of the lock ramp it never saw. t_fixed is an
intercept and has no meaning of its own.

## Ladder share from the unit array

With the ladders as 63 unit resistors a branch, the model's first run put the Elmore share of the
ladder at code 13 at 293 fF instead of about 380 fF, and T_pw 1 % short. The blocks deck measured
each tap's capacitance with an AC source on that tap and its neighbours held at AC ground. For a
segment drawn as one resistor the kit's model puts half of the segment's capacitance on each
terminal, which is what the Elmore share needs. A string of many units is a distributed RC line,
and a line with its far end grounded shows only a third of its capacitance at the driven end.

The deck now drives every node of both branches with the same AC source and reads each node's
current. No current then flows along the strings, and each segment's distributed capacitance is
fed half from either end. With that the model's T_pw at 10 pF at typ is 0.32 % short of the
transistor conversion, and 2 pF at code 1, 2 pF at code 39 and 50 pF at code 3 are within 0.42,
0.50 and 0.52 %.

## On the three extractions

With the ladder array, the buffer and the redrawn core all extracted (the model bench in the CI
run of commit bf60440), the model is further off than on the schematics: −1.26 % at 10 pF
(tpw_error_pct, the model_agreement row, still inside ±2 %), −0.95 % for 2 pF at code 38 and
+0.08 % for 50 pF at code 3, but −6.1 % for 2 pF at code 1 (142.9 against 152.1 ns), against the
2 % that we aim at. The delay fit is not the cause: its ramps sit within 0.2 ns of it, and the
10 pF lock ramp within 0.48 ns. The ramp itself is: at code 1 the model's RC ramp to the trip
point is 5.5 % short with 2 pF (134.8 against 142.6 ns in the delay deck) and 1.4 % long with
50 pF. Both point at the five closed switches that a code-1 ramp runs through, whose resistance
and capacitance the model takes at mid-rail, while the split-PMOS switches of the redrawn core
change most with the tap level. A sweep of the closed switches' resistance and capacitance over
the ramp has not been made; it is the next step.
