* Slitau analog front end: excitation buffer, two ladders and the core
.subckt slitau_afe exc en ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5
+ sense_a sense_b pwm_a pwm_b pwm_diff ex vdda vss
Xexbuf exc en ex rst vdda vss slitau_exbuf
Xladder_a sense_a ta1 ta2 ta3 ta4 ta5 ex vss slitau_ladder
Xladder_b sense_b tb1 tb2 tb3 tb4 tb5 ex vss slitau_ladder
Xcore ex rst en sense_a sense_b ta1 ta2 ta3 ta4 ta5 tb1 tb2 tb3 tb4 tb5
+ ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 pwm_a pwm_b pwm_diff vdda vss slitau_core

* ex trunk to both ladder tops and the core
Cw_ex ex vss 30f
Cw_sense_a sense_a vss 10f
Cw_sense_b sense_b vss 10f
.ends
