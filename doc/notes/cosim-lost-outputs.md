# Logic outputs lost on the way through d_cosim

In whole-circuit runs the valid strobe and the locked flag that d_cosim hands to the analog side
were missing: the lock bench at typ with 22 pF (code 6 from conversion 2, 73 % fill) wrote a
locked node that never rose and not one valid pulse, while the same logic, traced with a
`$display` in the Verilated wrapper of that run, raised locked at clock 2124 and strobed valid
at every conversion. The codes arrived. No row reads valid or locked, so no figure was wrong.

## Cause

We read d_cosim's code model (src/xspice/icm/digital/d_cosim/cfunc.mod of ngspice) and the
Verilator shim beside it. The shim evaluates the logic after every input event and reports each
output bit that changed. d_cosim collects the reports of one clock edge and posts them with
`output()`, which sets OUTPUT_CHANGED on the bits that differ from its copy of the last posted
state and clears OUTPUT_CHANGED on all others. It posts at once when the edge lies less than its
delay before the end of the analog step. Our delay (20 ns) is longer than the largest step
(17.3 ns), so this is the path that every change takes. When a second clock edge in the same step
changes any output, `output()` runs again within the same call of the code model: it clears
OUTPUT_CHANGED on the bits posted by the first call, which its copy already shows as sent, and
overwrites any bit that changed twice. Those changes are never posted again.

The range logic changes its outputs on two neighbouring edges in each conversion. valid, locked
and sign change on the edge that ends the division, and the codes one edge later, when valid
falls. Whenever both edges fell in one analog step (steps of 10 to 17.3 ns are common on the slow
part of a ramp), the rise of valid was overwritten by its fall and locked was cancelled. The codes,
posted by the second call, arrived. exc changes 240 ns away from either edge, so it was never
affected.

## Fix

The d_cosim wrapper (rtl/slitau_cosim.sv, used only in the whole-circuit benches) moves every flag
to the edge on which the codes change: sign and locked show their old value for the one cycle in
which valid is high, and valid itself becomes valid_toggle, a level that flips once per
conversion. A clear (en or rst_n low, or a change of diff) still reaches codes, exc and the flags
at the same instant. Each conversion then changes the outputs on one clock edge only, and the
next change is at least 240 ns away.

With the fix the same 22 pF run at typ shows ten flips of valid_toggle at 11.265, 21.265, ...
101.265 µs, one per conversion, and locked rising at 21.265 µs, as in the logic alone. The logic
itself (rtl/slitau_ctrl.sv) did not change, and its own outputs stay judged in the Icarus logic
bench.

## What else was considered

A largest analog step below one clock period (10 ns) would also keep two output edges out of one
step, but it costs about 40 % more CPU in every whole-circuit run (an estimate from the number of
time points, not a run). A one-cycle strobe can't survive any step longer than 10 ns, so valid is
not observable on the analog side in any other form than a level.

## Guard

The pulse extractor checks in every whole-circuit run that each code follows the range logic's
update rule from the pulses before it, so a code change lost the same way would fail the run.
