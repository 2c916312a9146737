# Comparator fixed delay above its budget at slow

The comparator's delay on a slow ramp has a part that scales with the ramp and a fixed part. The
comp bench fits the delay against the ramp time constant (2.5, 3.5 and 5 µs) and prints the
intercept as delay_fixed_ns: 14.2 ns at typ, 19.2 ns at slow and 12.6 ns at fast, against a
budget of 15 ns at slow.

The fixed part is set by the first stage's output node: about 8 fF over an output conductance of
about 0.3 µS. The input devices must keep W·L ≥ 6 µm² for matching and the peak first-stage
current must stay under 5 µA at fast, so the stage is stuck with long channels and a high gain.
Three attempts were recorded: a smaller second stage, a shared Mp1 drain and 1 fF on that node
(about 26 to 22 ns); 1.3 times the first-stage current, up to 4.64 µA at fast (18.4 ns, 19.2 ns
with reltol 1e-4); positive feedback from the second stage and a low-trip second stage (19.4 and
20.7 ns).

The budget protects the sensitivity row. The whole-circuit sensitivity run at slow with
dc = -500f printed gain_error_pct = -0.51 %, well inside ±3 %, so the miss stays a budget note.

## On the drawn core

The core_comp bench (benches/core_comp.sp) measures the trip point and the fixed delay of both
comparators inside the core, driven by the excitation buffer and the ladders at codes 7, 10
and 13 with 10 pF sensors, and fits the delay against the ramp time to the trip point. On the
extracted core (`signoff sim signoff/slitau.toml core_comp comp --corner typ,slow,fast` on
commit ac0b9fe) it printed 16.0, 23.8 and 12.7 ns at typ, slow and fast, the same for
both branches to 0.001 ns. The comp bench on the comparator's schematic, which has no wire load
since the core was drawn, printed 13.0, 17.5 and 11.7 ns. The extraction puts about 4.5 fF on
the first-stage output x1, against the 1 fF that the schematic used to estimate, and that node
sets the fixed delay. The sensitivity row still holds on the extraction, worst −0.55 % at slow.
Shortening x1 in the drawing is the next thing to try.
