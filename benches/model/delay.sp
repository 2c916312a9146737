Slitau model: comparator delay on one ramp, for the fit of its slope term
.include @HEADER@
.include @NETLIST@
@INCLUDES@
.include @STDCELLS@
.csparam supply={vdd}
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* excitation buffer driving both ladders and the core, one off-phase first
Vexc exc_src 0 pulse(0 {vdd} 1u 2n 2n @ON_S@ 100u)
Rexc exc_src exc 1k
Xexbuf exc en ex rst vdd 0 slitau_exbuf
Xladders sense_a ta1 ta2 ta3 ta4 ta5 ex sense_b tb1 tb2 tb3 tb4 tb5 ex 0 slitau_ladders
Xcore ex rst en sense_a sense_b ta1 ta2 ta3 ta4 ta5 tb1 tb2 tb3 tb4 tb5
+ ca0 ca1 ca2 ca3 ca4 ca5 ca0 ca1 ca2 ca3 ca4 ca5 pwm_a pwm_b pwm_diff vdd 0 slitau_core

* the same sensor beside 2 pF of parasitic on both branches
Csa sense_a 0 @SENSOR@
Cpa sense_a 0 2p
Csb sense_b 0 @SENSOR@
Cpb sense_b 0 2p

* the analog top's wire loads
@WIRES@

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
Xload_a pwm_a_buffered pwm_a vdd 0 sg13g2_buf_1
Xload_b pwm_b_buffered pwm_b vdd 0 sg13g2_buf_1
Xload_diff pwm_diff_buffered pwm_diff vdd 0 sg13g2_buf_1

.control
set num_threads=1
echo "figure code = @CODE@"
echo "figure sensor_f = @SENSOR@"
echo "figure on_time_s = @ON_S@"
save ex sense_a pwm_a
tran @STEP_S@ @STOP_S@ 0 @STEP_S@
let half = supply/2

* delay: pulse width less the ramp from the ex rise to the trip crossing
meas tran ex_rise when v(ex)=half rise=1 td=0.5u
meas tran pulse_rise when v(pwm_a)=half rise=1 td=0.5u
meas tran pulse_fall when v(pwm_a)=half fall=1 td=0.5u
meas tran cross_a when v(sense_a)=@TRIP_V@ rise=1 td=0.5u
let width = pulse_fall - pulse_rise
let ramp = cross_a - ex_rise
let delay = width - ramp
echo "figure ramp_s = $&ramp"
echo "figure width_s = $&width"
echo "figure delay_s = $&delay"

* Slope at the trip point from the time constant between two levels below it, read before
* the first stage's kickback reaches the node
meas tran early when v(sense_a)=@EARLY_V@ rise=1 td=0.5u
meas tran late when v(sense_a)=@LATE_V@ rise=1 td=0.5u
meas tran ex_high find v(ex) at=late
let tau = (late - early)/ln((ex_high - @EARLY_V@)/(ex_high - @LATE_V@))
let slope = (ex_high - @TRIP_V@)/tau
echo "figure slope_v_per_s = $&slope"
.endc
.end
