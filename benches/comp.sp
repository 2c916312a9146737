Slitau comparator bench
.csparam supply={vdd}
.param rsense=292k

* The default reltol steps over the slow slew of the first stage and moves the delays by about 1 ns.
.option reltol=1e-4

* supplies, the comparator on its own
Vcmp vddc 0 {vdd}
Vdd vdd 0 {vdd}

* excitation and reset with the excitation buffer's output resistance
* The second on-phase stays high so that the slowest ramp below still crosses.
Vex exs 0 dc 0 pwl(0 0 1u 0 1.003u {vdd} 6u {vdd} 6.003u 0 11u 0 11.003u {vdd})
Rex exs ex 500
Vrst rsts 0 dc 0 pwl(0 {vdd} 0.99u {vdd} 0.993u 0 6.005u 0 6.008u {vdd} 10.99u {vdd} 10.993u 0)
Rrst rsts rst 500

* sense node: ladder at its lock value, 10 pF sensor and 2 pF parasitic, reset switch
Rsense ex sense {rsense}
Csense sense 0 12p
Xreset sense rst 0 slitau_reset
Vmeter sense in 0

* comparator loaded by its pulse gate
Xcmp in out rst vddc 0 slitau_comp
Xgate ex out pwm vdd 0 slitau_xor
.include $ROOT/analog/slitau_reset.spice
.include $ROOT/analog/slitau_comp.spice
.include $ROOT/analog/slitau_xor.spice
Xnext pwm_buf pwm vdd 0 sg13g2_buf_1
Cwire pwm 0 5f

.control
save in out rst vcmp#branch vmeter#branch @n.xcmp.xmn1.nsg13_lv_nmos[ids]
set measured = ( )

* trip point and first-stage peak from a slow sweep, reset off
dc vex 0 $&supply 1m
let half = supply/2
meas dc vcoarse find v(in) when v(out)=half rise=1
let stage_current = @n.xcmp.xmn1.nsg13_lv_nmos[ids]
meas dc ipeak max stage_current
let ipeak_ua = ipeak*1e6
set ipeak_ua = "$&ipeak_ua"
let vlow = vcoarse - 2m
let vhigh = vcoarse + 2m
dc vex $&vlow $&vhigh 10u
let half = supply/2
meas dc vtrip find v(in) when v(out)=half rise=1
let trip_frac = vtrip/supply
set vtrip = "$&vtrip"
set trip_frac = "$&trip_frac"

* lock ramp, tau 3.5 us
* Current and input charge come from the first period, the delay from the second on-phase.
tran 2n 20u
let half = supply/2
meas tran tin when v(in)=$vtrip rise=1 td=11u
meas tran tout when v(out)=half rise=1 td=11u
let delay = tout - tin
let supply_current = -vcmp#branch
meas tran iavg avg supply_current from=1u to=11u
meas tran tstart when v(in)=0.01 rise=1
meas tran tcross when v(in)=$vtrip rise=1
meas tran qin integ vmeter#branch from=tstart to=tcross
meas tran thold when v(rst)=half rise=1 td=6u
meas tran trelease when v(out)=half fall=1 td=6u
let hold_ns = (trelease - thold)*1e9
set hold_ns = "$&hold_ns"
let iavg_ua = iavg*1e6
let cin_ff = qin/$vtrip*1e15
set delay_lock = "$&delay"
set measured = ( $measured $&delay )
set iavg_ua = "$&iavg_ua"
set cin_ff = "$&cin_ff"

* ramps of tau 2.5 us and 5 us
alter rsense 208k
tran 2n 20u
let half = supply/2
meas tran tin when v(in)=$vtrip rise=1 td=11u
meas tran tout when v(out)=half rise=1 td=11u
let delay = tout - tin
set delay_fast_ramp = "$&delay"
set measured = ( $measured $&delay )
alter rsense 417k
tran 2n 20u
let half = supply/2
meas tran tin when v(in)=$vtrip rise=1 td=11u
meas tran tout when v(out)=half rise=1 td=11u
let delay = tout - tin
set delay_slow_ramp = "$&delay"
set measured = ( $measured $&delay )

* fixed delay, intercept of a straight-line fit of delay against tau
* A ramp whose measures failed leaves no entry in the list, and the delay figures stay blank.
if $#measured = 3
  let tau = vector(3)
  let tau[0] = 3.504u
  let tau[1] = 2.496u
  let tau[2] = 5.004u
  let delay = vector(3)
  let delay[0] = $delay_lock
  let delay[1] = $delay_fast_ramp
  let delay[2] = $delay_slow_ramp
  let tau_mean = mean(tau)
  let delay_mean = mean(delay)
  let slope = mean((tau - tau_mean)*(delay - delay_mean))/mean((tau - tau_mean)*(tau - tau_mean))
  let delay_fixed_ns = (delay_mean - slope*tau_mean)*1e9
  let delay_lock_ns = $delay_lock*1e9
  set delay_fixed_ns = "$&delay_fixed_ns"
  set delay_lock_ns = "$&delay_lock_ns"
end

* held by rst, as in power-down, sense at 0 through the reset switch
tran 2n 1u
let supply_current = -vcmp#branch
meas tran ipd avg supply_current from=0.2u to=0.9u
meas tran out_pd max v(out) from=0.2u to=0.9u
let ipd_na = ipd*1e9
set ipd_na = "$&ipd_na"
set out_pd_v = "$&out_pd"

echo "trip_frac = $trip_frac"
echo "ipeak_ua = $ipeak_ua"
echo "cin_ff = $cin_ff"
echo "delay_lock_ns = $delay_lock_ns"
echo "delay_fixed_ns = $delay_fixed_ns"
echo "hold_ns = $hold_ns"
echo "iavg_ua = $iavg_ua"
echo "ipd_na = $ipd_na"
echo "out_pd_v = $out_pd_v"
.endc
.end
