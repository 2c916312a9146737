Slitau differential sensitivity about 10 pF
.param diff=1
.param cstep=0.5p

* en rises at 1 us, three conversions to lock, two measured, one after the sensor step
Ven en_src 0 PWL(0 0 1u 0 1.002u {vdd})
.include $ROOT/benches/frontend.inc

* sensors
Csa sense_a 0 {10p+dc/2}
Csb sense_b 0 {10p-dc/2}

* Sensor step for C_node
* Both sensors grow by cstep in the off-phase after the fifth conversion (51.0 to 56.0 us),
* while reset holds the sense nodes at ground. Each step capacitor holds the charge
* cstep*v(step)*v(sense), since its far end is driven to (1 - v(step))*v(sense), so it moves
* no charge while the node is at 0 V and is a plain cstep once step has reached 1.
* We avoid I=ddt(...) in a B source: its first-order derivative made the step 0.7 % too large
* on an RC ramp with a largest step of 17.3 ns, and C_node read 60 fF low at slow.
Vstep step 0 PWL(0 0 53.5u 0 53.6u 1)
Cstep_a sense_a step_a {cstep}
Bstep_a step_a 0 V=(1-v(step))*v(sense_a)
Cstep_b sense_b step_b {cstep}
Bstep_b step_b 0 V=(1-v(step))*v(sense_b)

* The figure rests on nanosecond differences between 4 us pulses, hence reltol 1e-4.
* The shunt from every node to ground (at most 1.3 pA here) keeps nodes with only device
* capacitance from leaving the matrix near singular at the first logic edge.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save ex pwm_a pwm_b pwm_diff sense_a sense_b step ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5
tran 20n 63u 0 17.3n
wrdata sensitivity_waves.txt ex pwm_a pwm_b pwm_diff sense_a sense_b step ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5
.endc
.end
