Slitau analog supply power with 50 pF on both branches
.param diff=0

Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd}
Ven en_src 0 PWL(0 0 1u 0 1.002u {vdd})
Ren en_src en 1k

Xafe exc en ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5
+ sense_a sense_b pwm_a pwm_b pwm_diff ex vdda 0 slitau_afe
.include $ROOT/analog/slitau_core.spice
.include $ROOT/analog/slitau_afe.spice
.include $ROOT/benches/logic.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* sensors and parasitics
Csa sense_a 0 50p
Csb sense_b 0 50p
Cpa sense_a 0 2p
Cpb sense_b 0 2p

.option method=gear
.control
set wr_singlescale
set wr_vecnames
save ex pwm_a pwm_b pwm_diff sense_a sense_b ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 vdda#branch
tran 20n 87u 0 17.3n
wrdata power_waves.txt ex pwm_a pwm_b pwm_diff i(vdda) ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5
.endc
.end
