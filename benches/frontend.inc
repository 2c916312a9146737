* Whole front end with its logic: supplies, analog top, range logic and the 2 pF parasitics.
* The deck drives en (through en_src and 1 kOhm) and adds the sensors.

* The power-down operating point at ss and -20 C failed within the default 100 Newton
* iterations with the SPARSE solver. The higher count stays with KLU.
.option itl1=1000

Vdda vdda 0 {vdd}
Vddl vddl 0 {vdd}
Ren en_src en 1k

Xafe exc en ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5
+ sense_a sense_b pwm_a pwm_b pwm_diff ex vdda 0 slitau_afe
.include $ROOT/analog/slitau_core.spice
.include $ROOT/analog/slitau_exbuf.spice
.include $ROOT/analog/slitau_ladders.spice
.include $ROOT/analog/slitau_afe.spice
.include $ROOT/benches/logic.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Cpa sense_a 0 2p
Cpb sense_b 0 2p
