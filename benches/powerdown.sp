Slitau analog supply current with en low
.param diff=0

Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd}
Ven en_src 0 0
Ren en_src en 1k

Xafe exc en ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5
+ sense_a sense_b pwm_a pwm_b pwm_diff ex vdda 0 slitau_afe
.include $ROOT/analog/slitau_core.spice
.include $ROOT/analog/slitau_afe.spice
.include $ROOT/benches/logic.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* sensors and parasitics
Csa sense_a 0 10p
Csb sense_b 0 10p
Cpa sense_a 0 2p
Cpb sense_b 0 2p

* Taken from a transient after 5 us, since an operating point can leave the logic undecided.
.option method=gear reltol=1e-4
.control
save vdda#branch ex sense_a
tran 10n 10u
meas tran idd_avg avg i(vdda) from=5u to=10u
let idd_na = -idd_avg*1e9
print idd_na
.endc
.end
