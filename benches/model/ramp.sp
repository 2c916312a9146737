Slitau model: comparator delay and own sense-node capacitance on a lock ramp
.include @HEADER@
.include @NETLIST@
@INCLUDES@
.include @STDCELLS@
.csparam supply={vdd}
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* excitation buffer driving both ladders and the core
* One off-phase comes first with en high, so both sense nodes start discharged.
Vexc exc_src 0 pulse(0 {vdd} 1u 2n 2n 5u 10u)
Rexc exc_src exc 1k
Xexbuf exc en ex rst vdd 0 slitau_exbuf
Xladders sense_a ta1 ta2 ta3 ta4 ta5 ex sense_b tb1 tb2 tb3 tb4 tb5 ex 0 slitau_ladders
Xcore ex rst en own_a own_b ta1 ta2 ta3 ta4 ta5 tb1 tb2 tb3 tb4 tb5
+ ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5 pwm_a pwm_b pwm_diff vdd 0 slitau_core

* meters into the core's sense ports
Vown_a sense_a own_a 0
Vown_b sense_b own_b 0

* Branch A: 10 pF sensor and 2 pF parasitic at the lock code, for the delay.
* Branch B: every switch open, so its sense port carries only the core's own node, and a sensor
* sized for the same ramp slope at the trip point.
Csa sense_a 0 10p
Cpa sense_a 0 2p
Csb sense_b 0 @SENSOR_B@

* the analog top's wire loads, outside the meters
@WIRES@

* codes from resistive sources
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
Vcb cb_src 0 {vdd}
Rcb0 cb_src cb0 1k
Rcb1 cb_src cb1 1k
Rcb2 cb_src cb2 1k
Rcb3 cb_src cb3 1k
Rcb4 cb_src cb4 1k
Rcb5 cb_src cb5 1k

* pulse outputs loaded by kit cells
Xload_a pwm_a_buffered pwm_a vdd 0 sg13g2_buf_1
Xload_b pwm_b_buffered pwm_b vdd 0 sg13g2_buf_1
Xload_diff pwm_diff_buffered pwm_diff vdd 0 sg13g2_buf_1

.control
set num_threads=1
echo "figure code_a = @CODE@"
echo "figure sensor_b_f = @SENSOR_B@"
save ex rst sense_a sense_b pwm_a i(vown_b)
tran 10n 6.2u 0 10n
let half = supply/2

* delay: pulse width less the ramp from the ex rise to the trip crossing
meas tran ex_rise when v(ex)=half rise=1 td=0.5u
meas tran pulse_rise when v(pwm_a)=half rise=1 td=0.5u
meas tran pulse_fall when v(pwm_a)=half fall=1 td=0.5u
meas tran cross_a when v(sense_a)=@TRIP_V@ rise=1 td=0.5u
let width = pulse_fall - pulse_rise
let ramp_a = cross_a - ex_rise
let delay = width - ramp_a
echo "figure ramp_a_s = $&ramp_a"
echo "figure width_a_s = $&width"
echo "figure delay_s = $&delay"

* slope at the trip point, as the delay deck reads it
meas tran early_a when v(sense_a)=@EARLY_V@ rise=1 td=0.5u
meas tran late_a when v(sense_a)=@LATE_V@ rise=1 td=0.5u
meas tran ex_high find v(ex) at=late_a
let tau_a = (late_a - early_a)/ln((ex_high - @EARLY_V@)/(ex_high - @LATE_V@))
let slope_a = (ex_high - @TRIP_V@)/tau_a
echo "figure slope_a_v_per_s = $&slope_a"

* own capacitance: charge into B's sense port from the release of the reset to the trip crossing
meas tran release when v(rst)=half fall=1 td=0.5u
meas tran cross_b when v(sense_b)=@TRIP_V@ rise=1 td=0.5u
meas tran start_b find v(sense_b) at=release
meas tran charge_b integ i(vown_b) from=release to=cross_b
let own = charge_b/(@TRIP_V@ - start_b)
let ramp_b = cross_b - ex_rise
echo "figure ramp_b_s = $&ramp_b"
echo "figure start_b_v = $&start_b"
echo "figure own_cap_f = $&own"
echo "figure own_trip_v = @TRIP_V@"
echo "figure own_trip_charge_c = $&charge_b"

* the same charge up to each level of the model's tables below the trip
@OWN_LEVELS@
@WIRE_FIGURES@
.endc
.end
