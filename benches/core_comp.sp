Slitau comparator trip point and fixed delay inside the core
.csparam supply={vdd}
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}

* excitation buffer driving both ladders and the core, as in the front end
Ven en_src 0 {vdd}
Ren en_src en 1k
Vexc exc_src 0 pulse(0 {vdd} 1u 2n 2n 5u 10u)
Rexc exc_src exc 1k
Xexbuf exc en ex rst vdd 0 slitau_exbuf
Xladders sense_a ta1 ta2 ta3 ta4 ta5 ex sense_b tb1 tb2 tb3 tb4 tb5 ex 0 slitau_ladders
Xcore ex rst en sense_a sense_b ta1 ta2 ta3 ta4 ta5 tb1 tb2 tb3 tb4 tb5
+ ca0 ca1 ca2 ca3 ca4 ca5 ca0 ca1 ca2 ca3 ca4 ca5 pwm_a pwm_b pwm_diff vdd 0 slitau_core
.include $ROOT/analog/slitau_exbuf.spice
.include $ROOT/analog/slitau_ladders.spice
.include $ROOT/analog/slitau_core.spice

* 10 pF sensors beside 2 pF of parasitic
Csa sense_a 0 10p
Cpa sense_a 0 2p
Csb sense_b 0 10p
Cpb sense_b 0 2p

* one code for both branches, from resistive sources
Vca0 ca0_src 0 dc 0
Vca1 ca1_src 0 dc 0
Vca2 ca2_src 0 dc 0
Vca3 ca3_src 0 dc 0
Vca4 ca4_src 0 dc 0
Vca5 ca5_src 0 dc 0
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
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* second core for the trip point, its sense nodes swept and every switch open
Vsweep sweep 0 dc 0
Xtrip ex_trip 0 en sweep sweep tt1 tt2 tt3 tt4 tt5 tt1 tt2 tt3 tt4 tt5
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd trip_a trip_b trip_diff vdd 0 slitau_core
Vex_trip ex_trip 0 dc 0
Rtt1 tt1 0 1g
Rtt2 tt2 0 1g
Rtt3 tt3 0 1g
Rtt4 tt4 0 1g
Rtt5 tt5 0 1g

.control
save sweep sense_a sense_b ex xcore.cmp_a xcore.cmp_b xtrip.cmp_a xtrip.cmp_b
let half = supply/2
set measured = ( )

* trip points, ex low, so the comparator outputs are the pulses inverted
dc vsweep 0 $&supply 1m
meas dc trip_a find v(sweep) when v(xtrip.cmp_a)=half rise=1
meas dc trip_b find v(sweep) when v(xtrip.cmp_b)=half rise=1
let trip_frac_a = trip_a/supply
let trip_frac_b = trip_b/supply
set trip_a = "$&trip_a"
set trip_b = "$&trip_b"
set trip_frac_a = "$&trip_frac_a"
set trip_frac_b = "$&trip_frac_b"

* ramps at codes 7, 10 and 13, the first on-phase of each run
foreach code 7 10 13
  alter vca0 dc = 0
  alter vca1 dc = 0
  alter vca2 dc = 0
  alter vca3 dc = 0
  if $code = 7
    alter vca0 dc = $&supply
    alter vca1 dc = $&supply
    alter vca2 dc = $&supply
  end
  if $code = 10
    alter vca1 dc = $&supply
    alter vca3 dc = $&supply
  end
  if $code = 13
    alter vca0 dc = $&supply
    alter vca2 dc = $&supply
    alter vca3 dc = $&supply
  end
  tran 2n 6.5u
  let half = supply/2
  meas tran ex_rise when v(ex)=half rise=1
  meas tran in_a when v(sense_a)=$trip_a rise=1
  meas tran out_a when v(xcore.cmp_a)=half rise=1
  meas tran in_b when v(sense_b)=$trip_b rise=1
  meas tran out_b when v(xcore.cmp_b)=half rise=1
  let ramp_a = in_a - ex_rise
  let ramp_b = in_b - ex_rise
  let delay_a = out_a - in_a
  let delay_b = out_b - in_b
  echo "code $code: ramp $&ramp_a $&ramp_b, delay $&delay_a $&delay_b"
  set measured = ( $measured $&ramp_a $&delay_a $&ramp_b $&delay_b )
end

* fixed delay, intercept of a straight-line fit of delay against ramp time
* A code whose measures failed leaves the list short, and the delay figures stay blank.
if $#measured = 12
  let ramp = vector(3)
  let delay = vector(3)
  let ramp[0] = $measured[1]
  let ramp[1] = $measured[5]
  let ramp[2] = $measured[9]
  let delay[0] = $measured[2]
  let delay[1] = $measured[6]
  let delay[2] = $measured[10]
  let ramp_mean = mean(ramp)
  let delay_mean = mean(delay)
  let slope = mean((ramp - ramp_mean)*(delay - delay_mean))/mean((ramp - ramp_mean)*(ramp - ramp_mean))
  let delay_fixed_a_ns = (delay_mean - slope*ramp_mean)*1e9
  let ramp[0] = $measured[3]
  let ramp[1] = $measured[7]
  let ramp[2] = $measured[11]
  let delay[0] = $measured[4]
  let delay[1] = $measured[8]
  let delay[2] = $measured[12]
  let ramp_mean = mean(ramp)
  let delay_mean = mean(delay)
  let slope = mean((ramp - ramp_mean)*(delay - delay_mean))/mean((ramp - ramp_mean)*(ramp - ramp_mean))
  let delay_fixed_b_ns = (delay_mean - slope*ramp_mean)*1e9
  set delay_fixed_a_ns = "$&delay_fixed_a_ns"
  set delay_fixed_b_ns = "$&delay_fixed_b_ns"
end

echo "trip_frac_a = $trip_frac_a"
echo "trip_frac_b = $trip_frac_b"
echo "delay_fixed_a_ns = $delay_fixed_a_ns"
echo "delay_fixed_b_ns = $delay_fixed_b_ns"
.endc
.end
