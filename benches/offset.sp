Slitau differential offset of a 10 pF pair after lock
.param diff=1

* A 10 pF pair locks by the third conversion at every corner, and the fourth and fifth are
* measured.
Ven en_src 0 PWL(0 0 1u 0 1.002u {vdd})
.include $ROOT/benches/frontend.inc

* sensors
Csa sense_a 0 10p
Csb sense_b 0 10p

* reltol 5e-4 kept five mismatch samples at slow within 0.001 % of T_pw of reltol 1e-4,
* while the default moved one by 0.04 % (doc/notes/lock-run-cost.md).
.option method=gear reltol=5e-4
.control
set wr_singlescale
set wr_vecnames
save ex pwm_a pwm_b pwm_diff sense_a sense_b ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 vdda#branch
tran 20n 53u 0 17.3n
wrdata offset_waves.txt ex pwm_a pwm_b pwm_diff  ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5
.endc
.end
