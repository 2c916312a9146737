Design review
=============

The plan was given, with the specification and its limits, to reviewers who had no part in it.
They worked concrete cases by hand from the kit's model files and simulated nothing. A second
reading of the plan against the specification added four cases on the range logic and the
benches. Every fix below is in the architecture and the design. No limit was eased.

Faults found in the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At fast (ff, 85 C, res bcs) the full ladder is 0.95 MΩ. A 2 pF sensor (node about
       4.35 pF) with the trip at VDD/2 sticks at code 63 with 57 % fill, and a lock judge with
       an end-stop exception calls that locked.
     - High
     - Comparator trip near 0.65·VDD (at least 0.62 at fast, at most 0.72 at slow). The lock
       judge has no end-stop exception and prints the final fill.
     - Rows function_typ, settle and settle_3 at csense = 2p; pytest case for an end stop at
       57 % fill.
   * - 2
     - The offset bench read pwm_diff, which vanishes inside the XOR's dead zone. About 7 % of
       mismatch samples would give no pulse, and a 10 ns count can't sign the rest.
     - High
     - offset_pct is read from the pwm_a and pwm_b falling edges, signed by construction.
     - Row offset; pytest cases for equal edges (offset 0), both signs and a missing signal.
   * - 3
     - The sensitivity budgets summed to −3.5 % against ±3 %: a 40 ns fixed comparator delay
       and up to 2 ns of XOR width distortion on a 79 ns ΔT.
     - High
     - Fixed delay ≤ 15 ns at slow, differential XOR width distortion ≤ 0.3 ns at slow for
       both input orders into its real load. The bench prints diff_skew_ns.
     - Row sensitivity at every corner; XOR block bench.
   * - 4
     - C_node from an AC admittance at the trip bias includes the first stage's Miller
       capacitance, which the ramp sees only after the crossing (0.5 to 0.9 % of a 3 % row).
     - Medium
     - C_own is taken from the same transient, from the crossing times of both sense ramps.
     - Row sensitivity (prints c_own_ff); pytest case with a known C_own.
   * - 5
     - The synchroniser delays the first counted cycle, so a clipped pulse counts 497 to 498
       and clip detection never fires. Codes 1 to 3 never move while clipped.
     - Medium
     - The count window is delayed by the synchroniser depth, a pulse still high at its end is
       a clip and halves the code. The lock judge rejects a final pulse within 50 ns of the
       on-time's end.
     - Rows settle (50 pF); pytest case for a clipped final pulse; logic bench cases clip and
       sensor_step.
   * - 6
     - 60 s of CPU per whole-circuit run is doubtful with about 180 PSP instances, and an
       analog clock would force 300,000 time points.
     - Medium
     - clk is an event-domain source feeding only the logic. Offset and sensitivity runs stop
       two conversions after lock.
     - CPU seconds of one slow lock run and the CI time, both in the README.
   * - 7
     - The matching budgets were missed as sized (ladder at w = 1 µm, comparator pair 4 µm²).
     - Medium
     - rhigh w = 1.5 µm, comparator input devices W·L ≥ 6 µm².
     - Row offset.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - At slow a 50 pF sensor locks at code 1 with half the on-time used: its target of 1.58
       lies inside the 0.625 dead band, and a judge that accepts any code within one LSB of
       its target passes fills down to 40 %.
     - High
     - Every updated code is clamped to 2..63 (a clip still halves it, never below 1). The lock
       judge also requires a final fill of at least 60 %.
     - Rows settle at csense = 50p; pytest case for the fill floor.
   * - 9
     - At code 8 the linearity sweep never reaches the 10 % end of the span at slow, so the
       steepest, most curved part of the transfer is left out and a 1.3 % deviation can print
       as 0.9 %.
     - Medium
     - The bench runs code 4 and places its points from two placement runs, so that both
       ends are reached at every corner. The extractor fails unless the kept points reach
       within 2 % of T_on of both the 10 % and the 90 % end.
     - Row linearity; pytest cases for too few points and for a missed end.
   * - 10
     - A host that stops clk with en low leaves the logic with its old state. On wake-up the
       pulse ends before clk runs, the stale count is taken as valid and the next code clips.
     - High
     - en low resets the controller asynchronously (codes, counters, exc), and the reset is
       released through the clk synchroniser.
     - Logic bench case clock_stopped_enable.
   * - 11
     - The ports did not say whether the code seen at valid produced the count, so a host
       could pair a count with the next code and read a capacitance 11 % low.
     - Medium
     - count, sign and locked update with valid, and code_a and code_b hold the conversion's
       code until the cycle after valid.
     - The logic bench's pairing monitor, which checks every valid in every case.

Review of the first landing
---------------------------

The first complete landing was run from a clean clone (CI, ``make typ``, the lock bench at
further sensors and at crossings of the specification's ranges, the range logic in its own
Icarus testbench, and the pulse extractor on damaged files), and a reviewer read the plan's
changes. Every row was met on the schematic at every corner. The cases below broke or came
close. The four range-logic cases (19 to 22) were mended together with the logic bench, which
holds a case for each. Case 23 came from a study of the ladder switch's leakage
(doc/notes/ladder-switch-leakage.md).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The lock bench at ss, 1.32 V, −20 C with wcs passives and 2 pF stops with "timestep too
       small" at the third fall of exc (31.035 µs), on every rerun. The 17.3 ns largest step had
       avoided it at the three corners by chance.
     - High
     - Every logic output that reaches the analog (exc and the code bits) drives a marker
       bridge whose edge sets a breakpoint 10 ps later (benches/logic.inc). The failing case
       locks at code 29. Two more losses of the operating point, found later in the mismatch
       samples at slow and the 50 pF lock run at fast, are cured by the KLU solver
       (doc/notes/solver-operating-point.md).
     - Every whole-circuit run of CI, of ``make crossings``, ``make corners`` and ``make mc``
       finishes (README, doc/crossings.md, doc/corners.md).
   * - 13
     - After every fall of ex, pwm_a and pwm_b carry a second pulse of 7 to 258 ns while the
       reset pulls the sense node below the trip point, and pwm_diff an 11 ns glitch when the
       sensors differ.
     - Medium
     - The comparator's footer and clamp are driven from rst through a local inverter, so the
       comparator is held off for the whole off-phase. What remains is the break-before-make
       time and the clamp's delay. The extractor reads the first falling edge after ex rises.
     - Row off_phase_pulse (project row, at most 10 ns) from the lock bench at every corner;
       pytest cases with trailing pulses of 2 and 9 ns.
   * - 14
     - Power-down at fast is 166 nA against 200 nA.
     - Medium
     - Leaking PMOS at 0.18 or 0.25 µm with their width scaled for the same drive at slow, and
       minimum NMOS in the buffer's delay inverters (doc/notes/powerdown-leakage.md).
     - Row powerdown at every corner and at the crossings.
   * - 15
     - The comparator's fixed delay is 19.2 ns at slow against its 15 ns budget.
     - Low
     - None in this round. Three attempts are recorded in
       doc/notes/comparator-fixed-delay.md, and the figure is printed again on the extracted
       core by the core_comp bench.
     - Row sensitivity on the extraction at every corner; pending list.
   * - 16
     - The pulse extractor printed tracebacks for non-UTF-8 bytes and for ``--conversions 0``,
       and accepted a last line cut inside a number, times scaled by 1e6, a file in millivolts
       and an offset file that ended early. Its time-order message showed two equal times.
     - Medium
     - Each fails with a message naming the file and the cause: a last line without its
       newline, an on-phase more than 20 ns from 5 µs, a logic signal outside −25 % to 125 % of
       VDD or never reaching both logic levels, a conversion count other than the bench's, and
       both times printed in full.
     - A pytest case each in tests/test_pulses.py.
   * - 17
     - ``make check`` failed with "No module named pytest" outside .ci/run.
     - Medium
     - make builds a venv under build/venv with what the tests import and puts it first on
       PATH, for the tests and for the sign-off post commands.
     - ``make test`` after deleting build/venv, with an empty HOME.
   * - 18
     - A 2 pF sensor at ss, 1.08 V, 85 C with bcs passives was estimated at code 72, beyond the
       ladder. Simulated, the trip point there is 0.637·VDD and the sensor locks at code 60.
     - Low
     - None needed.
     - ``make crossings`` (slow_bcs_hot).
   * - 19
     - Range logic: the dead band is 0.5, not 0.625, on downward moves, because the quotient is
       truncated before the band test. At code 12 with count 421 (target 11.401) the code moves
       to 11. On the extracted core a 2 pF sensor at typ stepped from 39 to 38 and missed the
       stretch row settle_3.
     - High
     - The band test takes the divider's remainder where the quotient sits exactly five eighths
       below the code, so the band is 0.625 in both directions.
     - Logic bench case dead_band_edges (0.6 holds, 0.65 moves, up and down, and code 12 with
       count 421); row settle_3 at typ.
   * - 20
     - Range logic: an open sensor reads as locked. With no pulse the code goes to 63 and stays,
       and locked is 1. The parasitic node alone counts about 340 at code 63 at typ, so a floor of
       300 counts would not mend it alone.
     - High
     - locked needs the target inside the dead band before any clamp, no clip and a count of at
       least 300 (60 % fill).
     - Logic bench cases open_sensor (typ, slow, fast), shorted_sensor and code_one_clamp.
   * - 21
     - Range logic: only the first pulse in the window is counted. A one-sample glitch before the
       real pulse gives count 1, code 63 and locked, and hides a clip.
     - High
     - The count is the longest run of high samples in the window, and a run still high at the
       window's end that is at least as long as every earlier run is a clip.
     - Logic bench cases glitches (one and two samples before and after, a late pulse) and clip.
   * - 22
     - Range logic: diff is read when a conversion starts and again when its division ends, so a
       change between the two mixes the modes.
     - Medium
     - A change of the synchronised diff clears the controller as en low does, and the search
       restarts at code 1 after a full off-phase.
     - Logic bench cases diff_change (inside an on-phase and inside the division).
   * - 23
     - The ladder-switch schematic wrote each transmission-gate device as one finger, while the
       slice draws two and LVS merged them. The kit's model depends on the finger width, so the
       schematic's block bench gave 1469 Ω at mid-rail at slow against 1765 Ω for the drawn
       switch.
     - Low
     - The schematic writes the drawn two fingers, with their junction areas. No row moves,
       because every whole-circuit bench simulates the extraction.
     - LVS of the core; the model's switch resistance, measured on the extraction (1765 Ω at
       slow), against the ladder_sw bench (1764.6 Ω).

Review of the drawn core and the model and logic
------------------------------------------------

The landed design (core drawn and extracted into every bench, model, logic bench, reset test,
flow, datasheet, four planted faults) was run from a clean clone with further sensors,
crossings, leaky sensors, a sensor step, an enable glitch and unequal differential sensors, the
range logic in a separate Icarus testbench, the pulse extractor on damaged files, and a reading of
every netlist, bench and note. Every row was met. The cases below are what broke or came close.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The sensitivity bench read C_own at the level of sense_b at pwm_b's fall, inside B's own
       kickback: mirror-image pulses at slow gave 541.0 fF for dc = +500 fF and 562.9 fF for
       −500 fF.
     - Medium
     - C_node is read at 0.9 of the trip voltage, before either comparator moves, on two
       common-mode front ends of the same run (case 32).
     - pytest case with a kickback step on one ramp; row sensitivity at every corner.
   * - 25
     - The sensitivity row fitted C_own from the ramps that it judges, so it saw only what the
       comparators, XORs and delay do to ΔT/T. A host that took the IP's own capacitance from the
       core's sense node alone (132 fF) read the gain 3.7 % wrong.
     - Medium
     - The datasheet tabulates C_own (core plus the ladder's share) per code and corner from the
       model bench, and the README and datasheet say what the row judges.
     - Datasheet table "Own node capacitance"; model bench figures c_own_codeN_ff.
   * - 26
     - The model's one t_d was fitted on the 10 pF lock ramp, the ramp that its row compares: at
       code 1 with 2 pF it was 12.3 % long, with a second code of 25 where the transistors gave 31.
     - Medium
     - t_d = t_fixed + t_slope·(1 V/µs / slope)^p, fitted on the code-1 ramps of 2, 10 and 50 pF and
       a 20 µs-span ramp; the lock ramp stays out of the fit and its residual is printed
       (doc/notes/model-delay-and-ladder-share.md).
     - Model bench figures delay_lock_residual_ns, tpw_error_code1_pct, tpw_error_2p_pct,
       tpw_error_50p_pct; pytest cases of the fit.
   * - 27
     - The pulse extractor accepted code bits 0 and 1 swapped (final code 14 for 13), rows missing
       across the last pwm fall (fill 79.72 % for 79.64 %), and a file cut 20 ns after the last ex
       fall (settle 2 where the whole file gives 99). A byte-order mark, an inverted ex and ex
       swapped with pwm_a were refused with the wrong cause.
     - Medium
     - A time step above the bench's largest, a file that ends before the last code update and a
       code that does not follow the update rule from the pulses before it are refused, and each
       refusal names its cause (doc/notes/extractor-damaged-files.md).
     - A pytest case each.
   * - 28
     - locked read 1 at code 1 for a target between 1.0 and 1.2, which the clamp moves to 2, and in
       differential mode with one comparator dead.
     - Medium
     - locked needs the next code equal to the current one, and in differential mode a pulse on
       both branches.
     - Logic bench cases code_one_clamp and differential_dead_comparator.
   * - 29
     - In 24 of 38 whole-circuit runs the valid strobe that reached the analog side through d_cosim
       was missing, and in 14 locked never rose, though the logic locked.
     - High
     - Traced to d_cosim's own output handling: a second output call in one analog step cancels
       the first. The bench wrapper moves every flag to the clock edge that moves the codes
       (doc/notes/cosim-lost-outputs.md). The extractor's rule check fails a run whose codes do
       not follow from its pulses.
     - The lock run at typ with 22 pF (ten valid_toggle flips, locked at conversion 2); the rule
       check on every whole-circuit run.
   * - 30
     - ff transistors at 1.32 V and −20 C were never run; the comparator's first stage peaks at
       5.98 µA there against its 5 µA budget.
     - Low
     - The crossing joins benches/crossings.toml (fast_cold). An attempt at the same trip point
       met the current but cost 2 ns of fixed delay at every corner, so it is recorded and not
       landed (doc/notes/comparator-peak-current-cold.md); the budget stays on the pending list.
     - make crossings; comp bench.
   * - 31
     - In single mode T_pw follows the supply (0.04 % per mV) and the temperature, and the
       datasheet said neither.
     - Low
     - The coefficients bench prints both at each corner; the datasheet states them and points to
       the differential mode or a reference channel.
     - Bench coefficients; datasheet section "Single mode against supply and temperature".

Review of the modes and the drawn macro in the plan
---------------------------------------------------

A reviewer who had no part in the plan read its new sections on the modes and the drawn macro,
the repaired locked rule, the sensitivity reading and the model's delay fit, and worked the cases
by hand from the landed figures and the kit's models. Every fault is fixed in the plan. Cases
whose part is not built yet name the part that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - A C_own fitted from the ramps of the ΔC run makes ΔC/C_node equal to those ramps' own time
       ratio: with 10 fF more on sense_a at typ the true error is −2.6 to +3.4 %, yet such a fit
       prints −0.59 % at all four ΔC.
     - High
     - C_node of each branch is measured in the same run from two common-mode front ends at the
       lock code (10 and 10.5 pF), read at 0.9·V_trip; the in-run fit is printed beside it.
     - pytest case with an asymmetric pair; row sensitivity at every corner on the extracted core
       and on the three extracted leaves.
   * - 33
     - The synchronised diff bit is cleared by en, so every wake-up with warm high looks like a
       change of diff and drops the baseline.
     - High
     - The mode bit is cleared by rst_n alone; a change of diff clears code, span and baseline.
     - The modes' logic-bench cases and warm_settle, when the modes are built.
   * - 34
     - The unit array can't meet 320 fF: 63 units with their own heads come to 293 fF before any
       wire.
     - Medium
     - The budget is 360 fF a branch on the extraction, and what it protects is judged directly:
       2 pF at ss, 1.08 V, 85 C with bcs passives must lock at code 61 or below.
     - The ladder bench on the extraction; the crossing run slow_bcs_hot at 2 pF.
   * - 35
     - With span_sel = 3 every enable started at span 0, while a warm start was to resume code and
       span; a 200 pF pair would change code twice.
     - Medium
     - A warm start resumes the stored code and span under every span_sel.
     - warm_settle at 200 pF, when the modes are built.
   * - 36
     - The plan put the reset of 200 pF under 1 µs; the reset bench's figure means about 6.4 µs.
     - Low
     - A span move takes effect at the next excitation period; the reset bench gains 202 pF.
     - Reset bench at 202 pF, when the modes are built.
   * - 37
     - Every lock ramp at span 0 has nearly the same slope, so a delay fitted on lock ramps and
       one code-1 ramp tests nothing.
     - Low
     - The fit takes the code-1 ramps of 2, 10 and 50 pF and a slow ramp like a span-2 lock, and
       prints its residual at the 10 pF lock slope.
     - Model bench figures (case 26).
   * - 38
     - ngspice's Verilator shim reads bit i of a vector wider than 32 bits as bit i mod 32.
     - Low
     - The wrapper's output vector stays at 32 bits or fewer (16 today).
     - rtl/slitau_cosim.sv; the modes' wrapper, when the modes are built.
   * - 39
     - Wire loads of the macro's top in the common front-end include would be counted twice in the
       macro's own configuration.
     - Low
     - They go in an include that only signoff/slitau.toml's benches read.
     - The macro's configuration, when the macro's top is drawn.

Review of the drawn-leaves landing
----------------------------------

The landed design, with the ladder array, the excitation buffer and the core drawn and extracted
into every bench, was run from a clean clone with an empty HOME, with further sensors,
crossings, leaky sensors, a sensor step, an enable glitch, a re-enable, an unequal pair, a
sensitivity deck with 10 fF more on sense_a, a separate logic bench with broken copies of the
logic and damaged waveform files. Every run locked within five conversions; the cases below are
what broke or came close.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 40
     - CI took 2533 s on a clean clone and 3221 s at the landing, against the 30 minutes aimed
       at. The offset rows (60 runs of 7 conversions at reltol 1e-4) and the sensitivity rows
       (24 runs with two reference front ends each) made about 85 % of it.
     - High
     - Offset runs 5 conversions at reltol 5e-4, the sensitivity deck has one analog top with a
       sensor step, and the configurations run side by side in ``make check``.
     - The CI time in the README, with each configuration's wall time from one run.
   * - 41
     - One slow 50 pF lock run cost 71.6 s of CPU alone, against 60 s, and where the time went
       had not been measured.
     - Medium
     - Profiled with ngspice's statistics and ``perf``: PSP evaluation is about 70 % of the run,
       and the redrawn core's 300 PSP instances (210 in its schematic) raised it. Three levers
       were tried and recorded; none held every figure and cut the cost, so the budget stays
       open.
     - doc/notes/lock-run-cost.md; the pending list.
   * - 42
     - The model was 6.1 % short at code 1 with 2 pF, and its C_own at the 10 pF lock code was
       624 fF where the sensitivity bench measured 760 fF.
     - Medium
     - The model takes the closed switches' resistance and capacitance over the ramp's levels
       and the top's wires, and reads C_own as the bench does. Code 1 is within 0.5 % at every
       corner and C_own within 2 % at typ and fast; at slow it is 747 against 699 fF after three
       recorded attempts.
     - Model bench figures tpw_error_code1_pct and c_own_lock_ff against the sensitivity bench's
       c_own_ff; doc/notes/model-delay-and-ladder-share.md.
   * - 43
     - A 2 pF sensor with 5 MΩ of leakage at fast needs four conversions (codes 1, 33, 43, 40,
       41), over the stretch row's three.
     - Low
     - The datasheet gives the leakage at which lock takes longer than three conversions at each
       corner, from the model, whose pulses lie within 0.4 % of a transistor run at fast with
       2 pF and 117 MΩ.
     - Model bench figures leak_3conv_2p_mohm, leak_3conv_10p_mohm and leak_3conv_50p_mohm; the
       datasheet's leakage table.
   * - 44
     - Power-down at fast rose from 94.8 to 107.1 nA when the buffer and the array were drawn.
     - Low
     - None yet. A leak budget per block belongs with the drawn macro.
     - Row powerdown at every corner (107.1 nA at fast).

Review of the run-time plan
---------------------------

A reviewer who had no part in the plan read its sensitivity reading and run-time budgets against
the specification and the landed design, and worked the cases from the landed figures.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 45
     - C_node from one reference top with 10.5 pF, against the main top's own branches, makes the
       figure follow any difference between the two tops: 20 fF more on each sense net of the
       main top at slow prints +5.8 % where the IP's error is −0.16 %.
     - High
     - Both points of a branch come from the main top: its sensors step by 0.5 pF in reset after
       the measured conversions, and one more conversion runs at the lock code.
     - Row sensitivity at every corner; pytest cases for a known C_node and an asymmetric pair;
       a scratch run with 10 fF more on sense_a (below).
   * - 46
     - A step that fails the run whenever the code moves would fail almost every CI run, since a
       3.9 % step lowers the target by 0.51 codes at code 13.
     - Medium
     - The stepped conversion comes last. Only its own code is checked against the measured
       ones, and the code after it is not read.
     - pytest case with the stepped conversion at another code, which must fail.
   * - 47
     - A sensitivity run with two reference tops costs about three lock runs, over the 1.5
       allowed.
     - Medium
     - One top with the step, six conversions.
     - The sensitivity run's CPU in the README.
   * - 48
     - The lock and span-2 budgets lie below the floor that the 17.3 ns step sets at today's cost
       of a time point, and no listed bench change touches that cost.
     - Medium
     - The profile names the lever (fewer PSP evaluations); none of those tried held every
       figure.
     - doc/notes/lock-run-cost.md.
   * - 49
     - The CI parts quoted did not add up to the measured total.
     - Low
     - Each configuration's wall time is printed by ``make check`` and quoted from one run.
     - The README's CI line.

The asymmetric run of case 45 was made once, outside CI, on a scratch copy of the sensitivity
deck with 10 fF more on sense_a (``signoff sim`` at typ, the deck of commit f602c3b, three
leaves extracted). The row moved by the amount that 10 fF against ΔC predicts, as the old
two-top deck's −4.63 % at −250 fF had shown:

.. list-table::
   :header-rows: 1

   * - ΔC
     - −500 fF
     - −250 fF
     - +250 fF
     - +500 fF
   * - gain_error_pct, 10 fF more on sense_a
     - −2.750
     - −4.625
     - +3.237
     - +1.181
   * - gain_error_pct, deck as it is
     - −0.767
     - −0.654
     - −0.724
     - −0.801
   * - difference
     - −1.98
     - −3.97
     - +3.96
     - +1.98

Datasheet figures
-----------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 50
     - The coefficients deck's supply runs began with reset, which reloads the corner's
       temperature, so slow and fast gave their supply coefficients at −20 and 85 C.
     - Medium
     - 27 C is set after every reset.
     - Coefficients bench at slow and fast.
