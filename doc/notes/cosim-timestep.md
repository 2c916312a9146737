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
