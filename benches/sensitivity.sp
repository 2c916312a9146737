Slitau differential sensitivity about 10 pF
.param diff=1

Ven en_src 0 PWL(0 0 1u 0 1.002u {vdd})
.include $ROOT/benches/frontend.inc

* sensors
Csa sense_a 0 {10p+dc/2}
Csb sense_b 0 {10p-dc/2}

.option method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save ex pwm_a pwm_b pwm_diff sense_a sense_b ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 vdda#branch
tran 20n 73u 0 17.3n
wrdata sensitivity_waves.txt ex pwm_a pwm_b pwm_diff sense_a sense_b ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5
.endc
.end
