# Open ladder switch leaking above its budget at fast

The ladder-switch bench (benches/ladder_sw.sp) holds an open switch with its upper tap at VDD,
as ex is during the on-phase, and its lower tap at 0.65·VDD, near the trip point. At ff and 85 C
it passed 4.5 nA on the one-finger schematic (at 1.08 V and at 1.32 V with wcs passives, `make crossings`), against a budget
of 1 nA. The current flows through the 12 µm PMOS of the transmission gate, whose gate and source
are both at VDD while it is open. The NMOS of the same switch leaks only pA in this case, because
its source sits above vss. The block file's first comment claimed pA for the whole switch, and
now says this. With the lower tap at ground, as at the start of an on-phase, the switch passes
89 to 100 nA, and that current is the NMOS's: with the PMOS taken out the bench still prints
92.9 nA at fast, and with the NMOS taken out 6.8 nA (the ladder_sw bench on the block file
with one device of each pair removed, build/leak/diag_nmos_only.spice and diag_pmos_only.spice,
run as described under Attempts).

The leak runs in parallel with the open segment, so it adds to the charging current early in
each on-phase and shortens T_pw by a repeatable amount that the range logic takes up. Every row
that it could touch is met at fast: settle, linearity and sensitivity on the extracted core (see
the README). The miss is listed in signoff/pending.

## What sets the figures

At mid-rail at slow the NMOS carries most of the on-current. The bench prints 1469 Ω for the
switch, 1691 Ω for the NMOS alone and 11.2 kΩ for the PMOS alone, so the PMOS earns its width
above mid-rail, where the NMOS runs out of gate drive. Swept over the tap level at slow, the
switch peaks just above mid-rail (2045 Ω at 0.55·VDD) and falls to 480 Ω at 0.95·VDD (the
leak_extra deck described under Attempts, on the block file).

The kit's model depends strongly on finger width. The block file wrote each switch device as a
single finger, while the slice draws two (3 µm NMOS fingers and 6 µm PMOS fingers), and the
extraction keeps them as separate devices, which LVS merged. Written with two fingers, the block's
switch gives 1765 Ω at mid-rail at slow, 2376 Ω at its peak at 0.55·VDD, and 4.74 nA at fast.
The block file now writes the drawn two fingers, and LVS still passes, so its figures are those
of the "drawn" column below (1764.6 Ω at slow and 4.74 nA at fast from the ladder_sw bench). No
row changes, since every whole-circuit bench and the model simulate the extraction, whose switch
the model also measures at 1765 Ω at slow. A single PMOS
finger of 24 µm even gives a tenth of the on-current of a 12 µm one at slow (0.086 against
0.90 µA with 10 mV across, from a finger survey deck run with
`signoff sim build/leak/cfg.toml leak_devices -D survey=fingers --corner slow,fast`), which says
the model should not be taken that far. Every attempt below is therefore written with the
fingers that the slice would draw, at most 6 µm wide, and is compared with the block's devices
written the same way (column "drawn" in the tables) as well as with the block file itself.

A longer PMOS does not help enough. An earlier estimate put the ratio of on-current at slow to leakage at fast at 62 for 0.18 µm and
115 for 0.5 µm, flattening beyond, so that a switch of the same on-resistance would leak about
half as much. Its bias conditions were not recorded. Our own survey of 10 µm single-finger devices (mid-rail on-current at slow with
10 mV across, off-current at fast in the trip case, `-D survey=devices` in the same command)
gives 91 at 0.18 µm, 211 at 0.3 µm, 280 at 0.5 µm and 313 at 1 µm. Attempt 2 below measures the
result on the bench: 28% less, not half. Driving the open PMOS's gate above VDD would cut the
leak as well, but the front end has one 1.2 V supply and no higher level.

## Attempts

Each attempt is a copy of the block file with its transmission gates changed and its drivers
kept. They were run with the ladder_sw bench and a survey deck of our own (leak_extra) through a
scratch configuration that includes benches/crossings.toml and gives the cell another schematic:

    signoff sim build/leak/cfg.toml ladder_sw leak_extra -D attempt=attempt1 \
        --corner typ,slow,fast,fast_low_supply,fast_wcs_hot,slow_bcs_cold -j 2

on the working tree on top of commit 23e9b43. The other decks run the same way, leak_devices
with `-D survey=devices`, `fingers` or `system_NAME`, and leak_edges. The netlists, the
configuration and the decks are in build/leak/ of that tree, which is not committed, so the
attempts are described here in full.
Every figure comes from the schematic. The bench holds no passives, so slow_bcs_cold repeats
slow and fast_wcs_hot repeats fast.

1. **Split PMOS with a grounded middle node.** Every PMOS becomes two 24 µm devices in series
   (four 6 µm fingers each, L 0.3 µm), which together match the 12 µm device, and a minimum NMOS
   (0.15/0.13 µm, gate on gp) pulls their middle node to vss while the switch is open. The half
   on the lower tap then has its gate 0.46 V above its source and is firmly off, and the upper
   half leaks to vss instead of into the lower tap.
2. **Longer PMOS.** 20 µm at L = 1 µm in four fingers, which keeps the drawn switch's
   on-resistance at mid-rail at slow (1782 against 1765 Ω).
3. **Split PMOS on the large segments only.** The devices of attempt 1 on switches 0 to 2, which
   bypass 32, 16 and 8 units, and the plain 12 µm PMOS on switches 3 to 5. The error that a bypass
   current causes scales with the segment it bypasses, while the upper half of a split PMOS draws
   most on the taps next to ex, so each kind sits where it costs least.

An NMOS-only switch was considered for the segments whose taps sit low, and none qualifies. A
closed switch sits at the sense voltage plus the share of VDD − sense that the open segments
below it take, so every switch but switch 0 can sit near VDD, and switch 0 runs up to the trip
point. The NMOS alone (6 µm in two fingers, build/leak/nmos_only.spice) gives 2105 Ω at mid-rail
at slow and 228 kΩ at 0.65·VDD. It would also depart from the transmission-gate switches that
the specification names.

### Bench figures

| ladder_sw bench | block file | drawn | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|---|
| leak_na at fast (ff, 1.32 V, 85 C), nA | 4.55 | 4.74 | 0.85 | 3.41 | 5.01 |
| leak_na at fast_low_supply (ff, 1.08 V, 85 C), nA | 4.48 | 4.67 | 0.74 | 3.32 | 4.89 |
| leak_na at fast_wcs_hot, nA | 4.55 | 4.74 | 0.85 | 3.41 | 5.01 |
| leak_rail_na at fast, nA | 99.7 | 78.4 | 75.8 | 77.8 | 79.6 |
| r_on_ohm at slow and slow_bcs_cold, Ω | 1469 | 1765 | 1765 | 1782 | 1765 |
| r_on_ohm at typ, Ω | 582 | 628 | 628 | 680 | 628 |
| r_on_ohm at fast, Ω | 395 | 410 | 410 | 467 | 410 |

At typ, slow and slow_bcs_cold every leak_na stays under 0.08 nA. Only attempt 1 meets the budget.
The bench's figure is the worse of the sense-end and the ex-end switch, and its ex-end instance
ties the taps of the five other switches to the lower tap, so it also collects their junction
currents. Most of attempt 1's 0.85 nA is that. Attempt 3 prints more than the drawn switch for
the same reason, while its ex-end switch leaks as before.

### Costs

The leak_extra deck holds each tap on a source of its own, sweeps the on-resistance over the tap
level (0.05 to 0.95·VDD, both end switches) and takes the capacitance on t0 from a 1 MHz AC run.

| leak_extra deck | drawn | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| into the sense node from open switch 0, trip case, fast, nA | 4.41 | 0.078 | 2.79 | 0.078 |
| drawn from ex by open switch 5, trip case, fast, nA | 4.44 | 9.56 | 2.79 | 4.44 |
| six closed switches, taps at 0.9·VDD, fast, nA | 8.2 | 35.9 | 35.4 | 22.1 |
| highest on-resistance at slow, Ω (tap level) | 2376 (0.55) | 2376 (0.55) | 2857 (0.60) | 2376 (0.55) |
| on-resistance at 0.9·VDD at slow, Ω | 529 | 529 | 886 | 529 |
| t0 with switch 0 open, slow, fF | 13.5 | 17.9 | 17.3 | 17.9 |
| t0 with switch 0 closed, mid-rail, slow, fF | 70.5 | 175 | 219 | 175 |
| gate area of the six gates of one branch, µm² | 32.4 | 97.3 | 130.8 | 64.9 |
| slice width, estimate, µm | 8.4 | 13.1 | 12.6 | 13.1 for switches 0 to 2 |

The closed-switch row rises with the PMOS gate area (3.6 µm² a switch in the drawn block, 14.4 in
attempt 1 and 20 in attempt 2), which points to gate current of the closed PMOS, whose channel sits
near VDD while its gate is at 0. The two capacitance rows set the step in sense-node capacitance at
the 31/32 carry, which grows from 57 to 157 fF with attempts 1 and 3 (202 fF with attempt 2). The
larger capacitance sits at the lower code, so it adds hysteresis at that carry rather than the
overshoot described in the note "Limit cycle at the 31/32 carry with a 2 pF sensor at slow", but no
lock run was made with an attempt.

The slice width comes from the columns that the layout script's row placer would give the new
devices, measured on devices made by the kit's generator in build/leak/. Every attempt changes
the devices, so the drawn slice in layout/slitau_core.tcl must change with any of them (its size
table and the transmission-gate wiring of its slice leaf), and LVS would fail against the present
one. Attempt 1 needs two 4-finger PMOS columns with the pull-down under the second (+4.7 µm) and a
local middle node, probably on one more metal2 track. Attempt 2 needs one 4-finger column at
L 1 µm (+4.2 µm). Attempt 3 needs a second slice cell, since the core places one slice cell six
times. With three slices in each row on either side of the axis, the core grows from 61.8 µm to
about 90 µm wide with attempt 1 and about 87 µm with attempt 2. Attempt 3 grows the lower row as
attempt 1 does, unless the split switches are shared between the two rows.

## Effect on the charging current

The budget is there to limit the error in the current that charges the sense node, so we also
ran the switches with the project's ladder. The deck (build/leak/system_NAME.sp) holds one
branch, ladder and switch set, at every code from 1 to 63, with ex at VDD and the sense node held
at eight levels from 0 to 0.65·VDD, and compares the sense current with the same branch without
the devices of its open switches. A second form of the deck takes the closed switches of that
reference from the drawn block, so that it also counts what an attempt's closed switches add.
Attempts 1 and 3 have the drawn switch's on-resistance to 0.1%, so that comparison is fair for
them, but not for attempt 2. For the drawn switch the two forms are the same. The pulse-width
shift weights the error along the ramp by 1/(VDD − v) over the eight levels, so it is an
estimate, not a transient. A positive current error shortens the pulse.

    signoff sim build/leak/cfg.toml leak_devices -D survey=system_attempt1_vs_drawn \
        -D attempt=attempt1 --corner fast -j 1

| worst over the codes, schematic | block file | drawn | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|---|
| at 0.65·VDD, fast, open switches only, % (code) | +0.42 (32) | +0.44 (32) | −0.25 (63) | +0.26 (32) | −0.07 (59) |
| at 0.65·VDD, fast, closed switches too, % (code) | | +0.44 (32) | −0.39 (47) | | −0.23 (39) |
| at 0.65·VDD, fast_low_supply, closed switches too, % (code) | | +0.53 (32) | −0.41 (47) | | −0.18 (43) |
| at 0 V on the sense node, fast, % (code 32) | +3.54 | +2.76 | +2.62 | +2.68 | +2.62 |
| pulse-width shift, fast, open switches only, % (code) | −0.37 (32) | −0.36 (32) | −0.08 (32) | −0.24 (32) | −0.10 (36) |
| pulse-width shift, fast, closed switches too, % (code) | | −0.36 (32) | +0.12 (39) | | −0.08 (32) |
| pulse-width shift, fast_low_supply, closed switches too, % (code) | | −0.44 (32) | −0.10 (32) | | −0.10 (32) |

Attempt 1 removes the bypass but keeps most of the error at the trip level, with its sign turned.
With every switch open, the ladder's division puts t5, t4 and t3 within 51 mV of VDD, and the
upper halves of the split PMOS there draw up to 10 nA each to vss, which the segments above them
must carry. Its closed switches, with four times the PMOS gate area, draw more gate current from
taps near VDD, which costs another 0.21% at code 47 (−0.17% without them, −0.39% with them).
Over the whole ramp it still does about three times better than the drawn switch. Early in the
ramp every attempt keeps the largest term, the open NMOS of switch 0 while the sense node is near
0 V (+2.6% at code 32, below 0.1% by 0.1·VDD with attempts 1 and 3), which the 1 nA budget does
not cover.

## Recommendation

Attempt 1 is the only one that meets the budget as written, and we recommend it if the budget
stands. It keeps the on-resistance at every tap level, and the pulse-width error estimate at fast
falls from 0.36% to 0.12%. Its costs are three times the gate area, a slice 4.7 µm wider (about
28 µm on the core's width), a closed-switch capacitance step of 157 fF at the 31/32 carry, and an
error at the trip level that is hardly smaller than before (0.39% against 0.44% at fast, 0.41%
against 0.53% at fast_low_supply). Attempt 3 gives the smallest errors (0.23% and 0.18% at the
trip level, 0.08% and 0.10% in pulse width) for half the added area, but its switches 3 to 5
still leak 4.7 nA each, so it does not meet the budget. Attempt 2 meets neither. Whichever is
chosen, the slice must be redrawn and the rows rerun on the extraction, with the 2 pF lock at
slow, which settles near the 31/32 carry, among them.

Not run with any attempt: the whole-circuit rows, the layout, LVS and extraction. The drivers
were left as they are. The rising gp edge of switch 0 (10 to 90%, leak_edges deck) takes 1.3 ns
at slow on the drawn switch, 6.0 ns with attempt 1 and 4.2 ns with attempt 2, well inside the
off-phase in which the code settles.

## Drawn

Attempt 1 is now the design. analog/slitau_ladder_sw.spice writes every PMOS as two 24 µm halves
in series (four 6 µm fingers each, L 0.3 µm) with a 0.15/0.13 µm NMOS on gp that pulls their
middle node to vss while the switch is open, and the slice of layout/slitau_core.tcl draws them
in a fifth column with the middle node on an eighth track. The core grew from 61.8 × 62.0 µm to
90.1 × 63.1 µm. drc and lvs of the core pass, and the planted fault switch_pmos_gate_on_gn now
moves the gate of the half on the lower tap onto gn. The ladder_sw bench on the new block
(`signoff sim signoff/slitau.toml ladder_sw --corner typ,slow,fast`) gives leak_na 0.026, 0.0043
and 0.854 nA, leak_rail_na 1.59, 0.044 and 75.8 nA and r_on_ohm 628, 1765 and 410 Ω at typ, slow
and fast, so the 1 nA budget is met. The whole-circuit rows on the redrawn core are in the
README.
