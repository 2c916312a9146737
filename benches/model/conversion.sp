Slitau model: one transistor conversion of the analog top at a fixed code
.include @HEADER@
.include @NETLIST@
@INCLUDES@
.include @STDCELLS@
.csparam supply={vdd}
.option method=gear reltol=1e-4

Vdda vdda 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* one off-phase with en high, then one on-phase
Vexc exc_src 0 pulse(0 {vdd} 2u 2n 2n 5u 10u)
Rexc exc_src exc 1k

Xafe exc en ca0 ca1 ca2 ca3 ca4 ca5 ca0 ca1 ca2 ca3 ca4 ca5
+ sense_a sense_b pwm_a pwm_b pwm_diff ex vdda 0 slitau_afe

* the same sensor beside 2 pF of parasitic on both branches
Csa sense_a 0 @SENSOR@
Cpa sense_a 0 2p
Csb sense_b 0 @SENSOR@
Cpb sense_b 0 2p

* one code for both branches, from resistive sources
Vca0 ca0_src 0 {@CA0@*vdd}
Vca1 ca1_src 0 {@CA1@*vdd}
Vca2 ca2_src 0 {@CA2@*vdd}
Vca3 ca3_src 0 {@CA3@*vdd}
Vca4 ca4_src 0 {@CA4@*vdd}
Vca5 ca5_src 0 {@CA5@*vdd}
Rca0 ca0_src ca0 1k
Rca1 ca1_src ca1 1k
Rca2 ca2_src ca2 1k
Rca3 ca3_src ca3 1k
Rca4 ca4_src ca4 1k
Rca5 ca5_src ca5 1k

* pulse outputs loaded by kit cells
Xload_a pwm_a_buffered pwm_a vdda 0 sg13g2_buf_1
Xload_b pwm_b_buffered pwm_b vdda 0 sg13g2_buf_1
Xload_diff pwm_diff_buffered pwm_diff vdda 0 sg13g2_buf_1

.control
set num_threads=1
save ex pwm_a pwm_b
tran 10n 7.2u 0 10n
let half = supply/2
meas tran ex_rise when v(ex)=half rise=1 td=1.5u
meas tran ex_fall when v(ex)=half fall=1 td=1.5u
meas tran rise_a when v(pwm_a)=half rise=1 td=1.5u
meas tran fall_a when v(pwm_a)=half fall=1 td=1.5u
meas tran rise_b when v(pwm_b)=half rise=1 td=1.5u
meas tran fall_b when v(pwm_b)=half fall=1 td=1.5u
let width_a = fall_a - rise_a
let width_b = fall_b - rise_b
let on_time = ex_fall - ex_rise
echo "figure width_a_s = $&width_a"
echo "figure width_b_s = $&width_b"
echo "figure on_time_s = $&on_time"
.endc
.end
