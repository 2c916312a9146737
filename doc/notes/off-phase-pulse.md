# Second pwm pulse after every fall of ex

In the first landing, pwm_a and pwm_b went high again after every fall of ex and stayed high
until the reset switch had pulled the sense node below the comparator's trip point: 7 to 258 ns,
longest for 50 pF in conversion 1 at slow. When the two sensors differed, pwm_diff showed an
11 ns glitch at the same time. The count window ignored these pulses, but a host that times the
pulses itself would see two per period. The cause is plain: after ex falls the comparator output
is still high, and the XOR against the now low ex turns that into a pulse.

Fix: the comparator takes rst in place of en. A local inverter makes run = not rst, which drives
the first stage's footer and the clamp on its output node, so the comparator is held off
through every off-phase and in power-down, where rst is high as well. What follows an ex fall
is now the excitation buffer's break-before-make time plus the clamp's delay. The comp bench
prints the clamp's part as hold_ns (0.76, 1.46 and 0.29 ns at typ, slow and fast), and the lock
bench prints the whole as off_phase_pulse_ns, held at 10 ns by a row of our own. In the CI run
of commit ac0b9fe it was at most 2.53 ns (slow), and 2.69 ns at the crossings. The trip point
and the fixed delay did not move (0.649 and 14.2 ns at typ before and after, on the schematic
with its old wire loads).
