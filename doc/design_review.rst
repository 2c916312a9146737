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
     - Logic bench cases open_sensor (typ, slow, fast), shorted_sensor and lock_floor.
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
