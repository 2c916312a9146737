* Range logic through d_cosim, with bridges and kit drivers

* Clock
* The clock stays in the event domain and reaches only the d_cosim instance,
* so it adds no analog time points.
Alogic_clock 0 logic_clk logic_clock
.model logic_clock d_osc cntl_array=[-1 1] freq_array=[100meg 100meg]
+ duty_cycle=0.5 init_phase=0 rise_delay=10p fall_delay=10p

* Reset and mode
Vlogic_rst rst_n 0 PWL(0 0 30n 0 30.1n {vdd})
Vlogic_diff diff 0 {diff*vdd}

* Inputs
Xpwm_a_load pwm_a_buffered pwm_a vddl 0 sg13g2_buf_1
Xpwm_b_load pwm_b_buffered pwm_b vddl 0 sg13g2_buf_1
Xpwm_diff_load pwm_diff_buffered pwm_diff vddl 0 sg13g2_buf_1

Alogic_inputs [rst_n en diff pwm_a_buffered pwm_b_buffered pwm_diff_buffered]
+ [logic_rst_n logic_en logic_diff logic_pwm_a logic_pwm_b logic_pwm_diff] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* Range logic
* The wrapper's vectors are listed from the top bit down, because d_cosim
* maps its first pin to the highest bit. d_cosim drops input events beyond
* queue_size within one analog step, and at the default of 128 a 1 us step
* lost a quarter of the clock edges, so the queue is sized for steps of
* hundreds of microseconds.
* d_cosim can't step back. When an output lands more than its delay in the past
* of an accepted analog step, it cuts that step short, and now and then the
* solver then stopped with a timestep too small (3 whole-circuit runs in 90).
* The delay is therefore 20 ns, above the decks' largest step of 17.3 ns, so an
* output never needs a cut. exc and the codes reach the analog 20 ns late; the count
* window then closes 20 ns early against ex, well inside the lock judge's 50 ns.
Alogic [logic_pwm_diff logic_pwm_b logic_pwm_a logic_diff logic_en logic_rst_n logic_clk]
+ [logic_sign logic_locked logic_valid
+  logic_cb5 logic_cb4 logic_cb3 logic_cb2 logic_cb1 logic_cb0
+  logic_ca5 logic_ca4 logic_ca3 logic_ca2 logic_ca1 logic_ca0 logic_exc] slitau_logic
.model slitau_logic d_cosim simulation="$ROOT/build/cosim/slitau_cosim.so" delay=20n
+ queue_size=100000

* Outputs
Alogic_outputs [logic_exc logic_ca0 logic_ca1 logic_ca2 logic_ca3 logic_ca4 logic_ca5
+ logic_cb0 logic_cb1 logic_cb2 logic_cb3 logic_cb4 logic_cb5]
+ [exc_bridge ca0_bridge ca1_bridge ca2_bridge ca3_bridge ca4_bridge ca5_bridge
+  cb0_bridge cb1_bridge cb2_bridge cb3_bridge cb4_bridge cb5_bridge] logic_out
Alogic_flags [logic_valid logic_locked logic_sign] [valid_toggle locked sign] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=100p t_fall=100p

* Edge markers
* Each logic edge that reaches the analog gets a second breakpoint 10 ps later, from a
* marker bridge that loads only its own 1 MOhm resistor. Without it the first step after
* an exc edge can swallow the whole 100 ps bridge ramp, and Newton then runs away to NaN
* ("timestep too small" at ss, 1.32 V, -20 C with 2 pF).
Amark_exc logic_exc mark_exc_d logic_mark
Amark_ca0 logic_ca0 mark_ca0_d logic_mark
Amark_ca1 logic_ca1 mark_ca1_d logic_mark
Amark_ca2 logic_ca2 mark_ca2_d logic_mark
Amark_ca3 logic_ca3 mark_ca3_d logic_mark
Amark_ca4 logic_ca4 mark_ca4_d logic_mark
Amark_ca5 logic_ca5 mark_ca5_d logic_mark
Amark_cb0 logic_cb0 mark_cb0_d logic_mark
Amark_cb1 logic_cb1 mark_cb1_d logic_mark
Amark_cb2 logic_cb2 mark_cb2_d logic_mark
Amark_cb3 logic_cb3 mark_cb3_d logic_mark
Amark_cb4 logic_cb4 mark_cb4_d logic_mark
Amark_cb5 logic_cb5 mark_cb5_d logic_mark
.model logic_mark d_buffer rise_delay=10p fall_delay=10p
Amark_out [mark_exc_d mark_ca0_d mark_ca1_d mark_ca2_d mark_ca3_d mark_ca4_d mark_ca5_d
+ mark_cb0_d mark_cb1_d mark_cb2_d mark_cb3_d mark_cb4_d mark_cb5_d]
+ [mark_exc mark_ca0 mark_ca1 mark_ca2 mark_ca3 mark_ca4 mark_ca5
+  mark_cb0 mark_cb1 mark_cb2 mark_cb3 mark_cb4 mark_cb5] logic_out
Rmark_exc mark_exc 0 1meg
Rmark_ca0 mark_ca0 0 1meg
Rmark_ca1 mark_ca1 0 1meg
Rmark_ca2 mark_ca2 0 1meg
Rmark_ca3 mark_ca3 0 1meg
Rmark_ca4 mark_ca4 0 1meg
Rmark_ca5 mark_ca5 0 1meg
Rmark_cb0 mark_cb0 0 1meg
Rmark_cb1 mark_cb1 0 1meg
Rmark_cb2 mark_cb2 0 1meg
Rmark_cb3 mark_cb3 0 1meg
Rmark_cb4 mark_cb4 0 1meg
Rmark_cb5 mark_cb5 0 1meg

* Drivers
Xexc_drive exc exc_bridge vddl 0 sg13g2_buf_1
Xca0_drive ca0 ca0_bridge vddl 0 sg13g2_buf_1
Xca1_drive ca1 ca1_bridge vddl 0 sg13g2_buf_1
Xca2_drive ca2 ca2_bridge vddl 0 sg13g2_buf_1
Xca3_drive ca3 ca3_bridge vddl 0 sg13g2_buf_1
Xca4_drive ca4 ca4_bridge vddl 0 sg13g2_buf_1
Xca5_drive ca5 ca5_bridge vddl 0 sg13g2_buf_1
Xcb0_drive cb0 cb0_bridge vddl 0 sg13g2_buf_1
Xcb1_drive cb1 cb1_bridge vddl 0 sg13g2_buf_1
Xcb2_drive cb2 cb2_bridge vddl 0 sg13g2_buf_1
Xcb3_drive cb3 cb3_bridge vddl 0 sg13g2_buf_1
Xcb4_drive cb4 cb4_bridge vddl 0 sg13g2_buf_1
Xcb5_drive cb5 cb5_bridge vddl 0 sg13g2_buf_1
