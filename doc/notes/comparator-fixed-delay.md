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
