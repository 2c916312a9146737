* Slitau analog front end: excitation buffer, ladder array and the core
.subckt slitau_afe exc en ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5
+ sense_a sense_b pwm_a pwm_b pwm_diff ex vdda vss
Xexbuf exc en ex rst vdda vss slitau_exbuf
Xladders sense_a ta1 ta2 ta3 ta4 ta5 ex sense_b tb1 tb2 tb3 tb4 tb5 ex vss slitau_ladders
Xcore ex rst en sense_a sense_b ta1 ta2 ta3 ta4 ta5 tb1 tb2 tb3 tb4 tb5
+ ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 pwm_a pwm_b pwm_diff vdda vss slitau_core

* ex trunk to both ladder tops and the core
Cw_ex ex vss 30f
Cw_sense_a sense_a vss 10f
Cw_sense_b sense_b vss 10f

* taps from the array's edge to the switch slices
Cw_ta1 ta1 vss 8f
Cw_ta2 ta2 vss 8f
Cw_ta3 ta3 vss 8f
Cw_ta4 ta4 vss 8f
Cw_ta5 ta5 vss 8f
Cw_tb1 tb1 vss 8f
Cw_tb2 tb2 vss 8f
Cw_tb3 tb3 vss 8f
Cw_tb4 tb4 vss 8f
Cw_tb5 tb5 vss 8f
.ends
