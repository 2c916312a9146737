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
run of commit bf60440), the model was −1.26 % off at 10 pF (tpw_error_pct), −0.95 % for 2 pF at
code 38 and +0.08 % for 50 pF at code 3, but −6.1 % for 2 pF at code 1 (142.9 against 152.1 ns),
and its C_own at the 10 pF lock code was 624 fF where the sensitivity bench measured 760 fF. The
delay fit was not the cause. The ramp was: the model took the five closed switches of a code-1
ramp, and the closed switches beside the sense node at the lock code, at mid-rail, and it left
out the analog top's wires.

The split-PMOS switch changes a lot over a ramp. At typ one closed switch is 180 Ω at 0 V, 628 Ω
at mid-rail and 832 Ω at 0.75 V, close to the trip at 0.78 V, where the ramp spends most of its
time. Its capacitance on each tap rises from about 20 fF to 160 fF above that of an open switch
as the PMOS channel forms between 0.25 and 0.6 V. The half-trip bias of the old AC runs sat at the
foot of that rise.

The model therefore takes both over the levels that the ramp passes. The blocks deck sweeps the
closed switches of branch B from 0 V to VDD in steps of VDD/24 (each tap 5 mV off its neighbours,
as before) and runs one slow ramp (1 V/µs) of every core port together, reading each port's
current as its capacitance at each level. The ramp deck reads the charge into the core's own
sense node up to each of those levels below the trip. The top's wire capacitors (10 fF on each
sense net, 8 fF on each tap and 30 fF on ex) are read from the analog top's schematic, placed in
the ramp and delay decks and added to the model's nodes. The ramp time is then the integral of
τ(V)·dV/(V_ex − V) from 0 V to the trip, where τ(V) is the Elmore time constant of the node with
every closed switch taken at the level of its own taps. The integral runs over 32 Gauss points in
ln(V_ex/(V_ex − V)), within 0.01 % of a 400-point rule. The model's C_own at a code is C_node less
10 and 2 pF, where C_node is the ramp time to 0.9 of the trip over its change per farad with both
sensors stepping, as the sensitivity bench reads it.

The model bench on the working tree on top of commit 7ae92b3, three extractions, gave:

| Figure | typ | slow | fast |
|---|---|---|---|
| tpw_error_pct (10 pF at the lock code) | −0.04 % | +0.16 % | −0.01 % |
| tpw_error_code1_pct (2 pF at code 1) | −0.30 % | −0.26 % | +0.45 % |
| tpw_error_2p_pct (2 pF at its lock code) | +0.39 % | −0.02 % | +0.65 % |
| tpw_error_50p_pct (50 pF at its lock code) | −0.06 % | −0.08 % | −0.03 % |
| model C_own at the 10 pF lock code (c_own_lock_ff) | 759 fF (code 13) | 747 fF (code 11) | 544 fF (code 16) |
| sensitivity bench c_own_ff, CI run of commit bf60440 | 760 fF | 700 fF | 548 fF |

Before the change the same bench gave −6.08, +1.04 and −4.64 % at code 1 and +0.08, +5.69 and
−0.09 % for 50 pF, at typ, slow and fast. The fit of the delay moved with the ramp (t_fixed
−4.7 ns, t_slope 16.9 ns and p = 0.22 at typ), and the 10 pF lock ramp, outside the fit, now lies
1.03 ns from it (0.48 ns before).

C_own is within 2 % of the sensitivity bench at typ and fast, but 6.7 % above it at slow. Three
attempts were made at slow.

| Attempt | Cause looked at | What was tried | Figure (typ, slow, fast) |
|---|---|---|---|
| 1 | switches at mid-rail, wires left out | the level tables and wires above | model 759, 747, 544 fF |
| 2 | the Elmore share or the integral | C_node measured on the model's delay deck (ladders, core, buffer and wires, 10 and 10.5 pF on both branches, timed from the ex rise to 0.9 of the trip), with reltol = 1e-4 and 10 ns steps, and at slow also with a 17.3 ns largest step and the default tolerance | transistors 771, 737 (737 with the coarse settings), 549 fF |
| 3 | something in the analog top beyond the decks | the same on slitau_afe with ideal sources, as the model's conversion deck runs it, at slow only | transistors 737 fF at slow |

The model stays within 1.5 % of the transistors measured its own way at every corner. The 37 fF
between 737 and 700 fF at slow lies between the analog top with ideal drivers and the sensitivity
bench's whole front end, which these runs do not show, so the aim at slow stays unmet with its
best figure of 747 fF against 700 fF.

The bench got about 6 % dearer. One model bench at slow took 97.0 s of user CPU before and
103.0 s after, run side by side beside other runs: the blocks deck 2.2 s more, and the leakage
search below about 4 s of Python.

## Sensor leakage

A resistor R_leak across the sensor draws V/R_leak from the sense node, so the node charges
towards V_ex·R_leak/(R + R_leak) with τ = (R∥R_leak)·C. The model integrates
dt = τ(V)·dV/(V_ex − V − V·R(V)/R_leak), in the variable of that final level, so a constant ladder
gives exactly the closed form. The slope at the trip, and with it the delay, falls by the same
leak current. A node that never reaches the trip gives a clipped pulse.

The bench searches for the largest R_leak at which a sensor locks in more than three conversions
(a settle figure above 3, or no lock). It steps down from 10 GΩ, 100 steps a decade, until the
first slow lock at any of ten sampling phases, and bisects that step to 0.1 %. The model bench
on the working tree on top of commit 7ae92b3 printed:

| Sensor | typ | slow | fast |
|---|---|---|---|
| 2 pF (leak_3conv_2p_mohm) | 79.6 MΩ | 3.12 MΩ | 354 MΩ |
| 10 pF (leak_3conv_10p_mohm) | 0.789 MΩ | 0.814 MΩ | 1.06 MΩ |
| 50 pF (leak_3conv_50p_mohm) | 0.324 MΩ | 0.149 MΩ | 0.178 MΩ |

The 2 pF sensor is the first to slow down at every corner. At typ and fast its lock code already
sits near the edge of the dead band without leakage, so a leak that moves the pulse by a few
tenths of a percent can add a fourth conversion, and a model error of the same size moves the
figure a long way. 10 pF runs into a limit cycle between two codes near 1 MΩ, and 50 pF clips.

We checked the model at fast against one transistor lock run: benches/lock.sp with 117 MΩ across
each sensor, 2 pF, single mode. The transistors gave codes 1, 33, 48, 48 (settle 2) with T_pw of
127, 2767 and 4049 ns. At the same sampling phase (0.85 of a period, where the model's code-1
count matches) the model gives the same codes with 127.5, 2777.8 and 4058.5 ns, within 0.4 % of
the transistors. At that phase the model's only slow window between 60 and 120 MΩ runs from 111
to 117 MΩ (codes 1, 33, 48, 47, 46), because the pulse at code 48 sits one count from the dead
band's edge, and the 2 pF figures of the table come from such windows at other phases.

With 5 MΩ, where a transistor lock run at fast needed four conversions (codes 1, 33, 43, 40, 41, in the design
review's Review of the drawn-leaves landing), the model gives the same codes at that
phase. The datasheet's figures come from the model, since its T_pw is within 2 % of the
transistors there.
