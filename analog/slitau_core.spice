* Slitau core: both comparators, reset switches, ladder switches and pulse XORs
.include slitau_comp.spice
.include slitau_xor.spice
.include slitau_reset.spice
.include slitau_ladder_sw.spice

.subckt slitau_core ex rst en sense_a sense_b ta1 ta2 ta3 ta4 ta5 tb1 tb2 tb3 tb4 tb5
+ ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 pwm_a pwm_b pwm_diff vdd vss

* branch A
Xreset_a sense_a rst vss slitau_reset
* the ladder has its MSB at the sense end, so switch 0 takes code bit 5
Xsw_a sense_a ta1 ta2 ta3 ta4 ta5 ex ca5 ca4 ca3 ca2 ca1 ca0 en vdd vss slitau_ladder_sw
Xcomp_a sense_a cmp_a rst vdd vss slitau_comp
Xxor_a ex cmp_a pwm_a vdd vss slitau_xor

* branch B, mirror of A
Xreset_b sense_b rst vss slitau_reset
Xsw_b sense_b tb1 tb2 tb3 tb4 tb5 ex cb5 cb4 cb3 cb2 cb1 cb0 en vdd vss slitau_ladder_sw
Xcomp_b sense_b cmp_b rst vdd vss slitau_comp
Xxor_b ex cmp_b pwm_b vdd vss slitau_xor

* differential pulse
Xxor_diff cmp_a cmp_b pwm_diff vdd vss slitau_xor
.ends
