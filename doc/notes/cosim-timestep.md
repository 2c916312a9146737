# Whole-circuit runs stopping with a timestep too small

In the first full run of the benches, 3 of about 90 whole-circuit runs stopped with
"Timestep too small; timestep = 1.25e-19", each shortly after d_cosim reported
"XSPICE time is behind vtime". Every healthy run showed the same message 5 to 30 times.

d_cosim runs the Verilated logic forward at each accepted step and can't step back. When a logic
output falls further in the past than the d_cosim delay (then 100 ps, later 1 ns), it cuts the
analog step short at that time. With the decks' 100 ns steps this happened at every exc edge and
code change, and now and then the solver failed to land on the cut. The same deck with a 10 ns
largest step never reported the message, but cost 72 s of CPU at slow.

Fix, first part: the d_cosim delay and the largest analog step were both set to 20 ns, so an
output never needs a cut, and the message disappeared. exc and the codes reach the analog 20 ns late, which moves ex
and the count window apart by 20 ns. A pulse within 20 ns of the end of the on-time is then
counted as clipped, which the lock judge's 50 ns margin already excludes. The full run that followed still lost 4 of 30 offset samples at slow, each stopping with a
timestep of 2.5e-20 exactly when exc fell (at 31.035 µs or 56.035 µs), with no message from
d_cosim and no node named. The failure did not move with integration method, maxord, itl4, gmin,
minbreak, bridge edges of 100 ps to 1 ns, adc hysteresis, or the d_cosim delay, but it went away
with a largest step of 10 ns, 15 ns or 17.3 ns. A step of exactly two clock periods (20 ns) keeps
the accepted time points at one clock phase through every quiet stretch, which we take to be the
trigger; the cause inside the event scheduler was not found.

Fix, second part: the largest step is 17.3 ns, which no clock edge pattern repeats. The four
failing samples then ran through, and so did all 30 slow offset samples (3σ from −1.48 % to
+1.32 %). The lock and power
decks use the default reltol (at a 20 ns step: 46 s of CPU at slow, results within 3 ns of reltol 1e-4); offset,
sensitivity and linearity keep reltol 1e-4 because their figures rest on nanosecond differences.

A related find: with d_cosim's default queue of 128 input events, a 1 µs analog step lost clock
edges and exc came out with a 13.4 to 13.9 µs period. The queue is now 100,000 events.

## The 17.3 ns step was a cure by chance

The lock bench at ss, 1.32 V, −20 C with res and cap wcs and a 2 pF sensor still stopped at
31.035 µs, the third fall of exc, with a timestep of 2.2e-20, on every rerun with the 17.3 ns
largest step. The mechanism, as traced in that run: after the exc edge the first step is a
tenth of the last one (1.73 ns, backward Euler), the dac_bridge's 100 ps ramp falls wholly
inside it because the bridge sets no breakpoint at the ramp's end, and Newton runs away inside
the kit buffer until every node is NaN. No smaller step recovers from that, so the message
names no node.

Fix: every logic output that crosses into the analog (exc and the twelve code bits) also
drives a marker, a 10 ps d_buffer into a dac_bridge loaded by 1 MΩ to ground and by nothing
else (benches/logic.inc). Its edge sets a breakpoint 10 ps after the real one, so the solver
takes a short step inside the bridge ramp. The failing case then ran through and locked at
code 29 after 2 conversions (`signoff sim signoff/slitau.toml lock --corner slow --at vdd=1.32
--at temp=-20 --at csense=2p --at diff=0`, 46 s of CPU). The 18 lock runs at typ, slow and fast
gave the same codes and fills (within 0.01 %) as the CI run of commit 71772d5, and every
whole-circuit run since has finished (see the README and doc/crossings.md for the runs).

What stays unproven: we did not find why the first step after an edge is allowed to swallow a
bridge ramp, and the markers are shown to work only on the runs we made. The 17.3 ns largest
step and the 20 ns d_cosim delay stay as they were, because the markers were tried with them
only.
