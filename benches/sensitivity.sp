Slitau differential sensitivity about 10 pF
.param diff=1

Ven en_src 0 PWL(0 0 1u 0 1.002u {vdd})
.include $ROOT/benches/frontend.inc

* sensors
Csa sense_a 0 {10p+dc/2}
Csb sense_b 0 {10p-dc/2}

* Reference instances for C_node
* Two more analog tops with 10 pF and 10.5 pF on both branches convert at exactly the main
* run's code, lock code included, and the extractor times their sense nodes to get C_node of
* each branch apart from the dC. Each has its own kit drivers on the logic's bridges, so the
* main top's exc and code nets carry their usual load. With all three tops on the main drivers,
* short runs stopped on a singular matrix at the first logic edge (25 ns).
Xexc_drive_ref exc_ref exc_bridge vddl 0 sg13g2_buf_1
Xca0_drive_ref ca0_ref ca0_bridge vddl 0 sg13g2_buf_1
Xca1_drive_ref ca1_ref ca1_bridge vddl 0 sg13g2_buf_1
Xca2_drive_ref ca2_ref ca2_bridge vddl 0 sg13g2_buf_1
Xca3_drive_ref ca3_ref ca3_bridge vddl 0 sg13g2_buf_1
Xca4_drive_ref ca4_ref ca4_bridge vddl 0 sg13g2_buf_1
Xca5_drive_ref ca5_ref ca5_bridge vddl 0 sg13g2_buf_1
Xcb0_drive_ref cb0_ref cb0_bridge vddl 0 sg13g2_buf_1
Xcb1_drive_ref cb1_ref cb1_bridge vddl 0 sg13g2_buf_1
Xcb2_drive_ref cb2_ref cb2_bridge vddl 0 sg13g2_buf_1
Xcb3_drive_ref cb3_ref cb3_bridge vddl 0 sg13g2_buf_1
Xcb4_drive_ref cb4_ref cb4_bridge vddl 0 sg13g2_buf_1
Xcb5_drive_ref cb5_ref cb5_bridge vddl 0 sg13g2_buf_1
Xafe_ref exc_ref en ca0_ref ca1_ref ca2_ref ca3_ref ca4_ref ca5_ref cb0_ref cb1_ref cb2_ref cb3_ref cb4_ref cb5_ref
+ sense_a_ref sense_b_ref pwm_a_ref pwm_b_ref pwm_diff_ref ex_ref vdda 0 slitau_afe
Cpa_ref sense_a_ref 0 2p
Cpb_ref sense_b_ref 0 2p
Csa_ref sense_a_ref 0 10p
Csb_ref sense_b_ref 0 10p
Xpwm_a_ref_load pwm_a_ref_buffered pwm_a_ref vddl 0 sg13g2_buf_1
Xpwm_b_ref_load pwm_b_ref_buffered pwm_b_ref vddl 0 sg13g2_buf_1
Xpwm_diff_ref_load pwm_diff_ref_buffered pwm_diff_ref vddl 0 sg13g2_buf_1

Xexc_drive_step exc_step exc_bridge vddl 0 sg13g2_buf_1
Xca0_drive_step ca0_step ca0_bridge vddl 0 sg13g2_buf_1
Xca1_drive_step ca1_step ca1_bridge vddl 0 sg13g2_buf_1
Xca2_drive_step ca2_step ca2_bridge vddl 0 sg13g2_buf_1
Xca3_drive_step ca3_step ca3_bridge vddl 0 sg13g2_buf_1
Xca4_drive_step ca4_step ca4_bridge vddl 0 sg13g2_buf_1
Xca5_drive_step ca5_step ca5_bridge vddl 0 sg13g2_buf_1
Xcb0_drive_step cb0_step cb0_bridge vddl 0 sg13g2_buf_1
Xcb1_drive_step cb1_step cb1_bridge vddl 0 sg13g2_buf_1
Xcb2_drive_step cb2_step cb2_bridge vddl 0 sg13g2_buf_1
Xcb3_drive_step cb3_step cb3_bridge vddl 0 sg13g2_buf_1
Xcb4_drive_step cb4_step cb4_bridge vddl 0 sg13g2_buf_1
Xcb5_drive_step cb5_step cb5_bridge vddl 0 sg13g2_buf_1
Xafe_step exc_step en ca0_step ca1_step ca2_step ca3_step ca4_step ca5_step cb0_step cb1_step cb2_step cb3_step cb4_step cb5_step
+ sense_a_step sense_b_step pwm_a_step pwm_b_step pwm_diff_step ex_step vdda 0 slitau_afe
Cpa_step sense_a_step 0 2p
Cpb_step sense_b_step 0 2p
Csa_step sense_a_step 0 10.5p
Csb_step sense_b_step 0 10.5p
Xpwm_a_step_load pwm_a_step_buffered pwm_a_step vddl 0 sg13g2_buf_1
Xpwm_b_step_load pwm_b_step_buffered pwm_b_step vddl 0 sg13g2_buf_1
Xpwm_diff_step_load pwm_diff_step_buffered pwm_diff_step vddl 0 sg13g2_buf_1

.option method=gear reltol=1e-4 rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
save ex pwm_a pwm_b pwm_diff sense_a sense_b ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 ex_ref sense_a_ref sense_b_ref pwm_a_ref pwm_b_ref ex_step sense_a_step sense_b_step
tran 20n 73u 0 17.3n
wrdata sensitivity_waves.txt ex pwm_a pwm_b pwm_diff sense_a sense_b ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 ex_ref sense_a_ref sense_b_ref pwm_a_ref pwm_b_ref ex_step sense_a_step sense_b_step
.endc
.end
