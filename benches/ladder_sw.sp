Slitau ladder switch bench
.csparam supply={vdd}
.option reltol=1e-4 method=gear

Vdd vdd 0 {vdd}

* controls through their drivers' output resistance
Ven en_src 0 {vdd}
Ren en_src en 1k
Vclosed closed_src 0 0
Rclosed closed_src closed 1k
Vopen open_src 0 {vdd}
Ropen open_src open 1k

* on-resistance at mid-rail, every switch closed
* Taps up to k sit 10 mV below the taps above it, so switch k alone carries current.
Vmid_high mid_high 0 {vdd/2+5m}
Vmid_low0 mid_low0 0 {vdd/2-5m}
Vmid_low1 mid_low1 0 {vdd/2-5m}
Vmid_low2 mid_low2 0 {vdd/2-5m}
Vmid_low3 mid_low3 0 {vdd/2-5m}
Vmid_low4 mid_low4 0 {vdd/2-5m}
Vmid_low5 mid_low5 0 {vdd/2-5m}
Xon0 mid_low0 mid_high mid_high mid_high mid_high mid_high mid_high closed closed closed closed closed closed en vdd 0 slitau_ladder_sw
Xon1 mid_low1 mid_low1 mid_high mid_high mid_high mid_high mid_high closed closed closed closed closed closed en vdd 0 slitau_ladder_sw
Xon2 mid_low2 mid_low2 mid_low2 mid_high mid_high mid_high mid_high closed closed closed closed closed closed en vdd 0 slitau_ladder_sw
Xon3 mid_low3 mid_low3 mid_low3 mid_low3 mid_high mid_high mid_high closed closed closed closed closed closed en vdd 0 slitau_ladder_sw
Xon4 mid_low4 mid_low4 mid_low4 mid_low4 mid_low4 mid_high mid_high closed closed closed closed closed closed en vdd 0 slitau_ladder_sw
Xon5 mid_low5 mid_low5 mid_low5 mid_low5 mid_low5 mid_low5 mid_high closed closed closed closed closed closed en vdd 0 slitau_ladder_sw

* off leakage, every switch open
* While the node charges, each tap sits above the one on its sense side, so the lower tap is
* held at the typical trip level or at ground, the upper one at the rail, and the current into
* the lower tap is what bypasses the segment.
Vrail rail 0 {vdd}
Vtrip_sense trip_sense 0 {0.65*vdd}
Vtrip_ex trip_ex 0 {0.65*vdd}
Vground_sense ground_sense 0 0
Vground_ex ground_ex 0 0
Xtrip_sense trip_sense rail rail rail rail rail rail open open open open open open en vdd 0 slitau_ladder_sw
Xtrip_ex trip_ex trip_ex trip_ex trip_ex trip_ex trip_ex rail open open open open open open en vdd 0 slitau_ladder_sw
Xground_sense ground_sense rail rail rail rail rail rail open open open open open open en vdd 0 slitau_ladder_sw
Xground_ex ground_ex ground_ex ground_ex ground_ex ground_ex ground_ex rail open open open open open open en vdd 0 slitau_ladder_sw
.include $ROOT/analog/slitau_ladder_sw.spice

.control
save vmid_low0#branch vmid_low1#branch vmid_low2#branch vmid_low3#branch vmid_low4#branch vmid_low5#branch vtrip_sense#branch vtrip_ex#branch vground_sense#branch vground_ex#branch
tran 10n 2u

* on-resistance, worst of six
let r_each = vector(6)
meas tran ion0 avg vmid_low0#branch from=1u to=2u
let r_each[0] = 10m/abs(ion0)
meas tran ion1 avg vmid_low1#branch from=1u to=2u
let r_each[1] = 10m/abs(ion1)
meas tran ion2 avg vmid_low2#branch from=1u to=2u
let r_each[2] = 10m/abs(ion2)
meas tran ion3 avg vmid_low3#branch from=1u to=2u
let r_each[3] = 10m/abs(ion3)
meas tran ion4 avg vmid_low4#branch from=1u to=2u
let r_each[4] = 10m/abs(ion4)
meas tran ion5 avg vmid_low5#branch from=1u to=2u
let r_each[5] = 10m/abs(ion5)
let r_on = vecmax(r_each)
set r_on_ohm = "$&r_on"

* leakage, worst of the sense-end and ex-end switches
meas tran itrip_sense avg vtrip_sense#branch from=1u to=2u
meas tran itrip_ex avg vtrip_ex#branch from=1u to=2u
meas tran iground_sense avg vground_sense#branch from=1u to=2u
meas tran iground_ex avg vground_ex#branch from=1u to=2u
let leak_trip = vector(2)
let leak_trip[0] = abs(itrip_sense)
let leak_trip[1] = abs(itrip_ex)
let leak_ground = vector(2)
let leak_ground[0] = abs(iground_sense)
let leak_ground[1] = abs(iground_ex)
let leak_na = vecmax(leak_trip)*1e9
let leak_rail_na = vecmax(leak_ground)*1e9
set leak_na = "$&leak_na"
set leak_rail_na = "$&leak_rail_na"

echo "r_on_ohm = $r_on_ohm"
echo "leak_na = $leak_na"
echo "leak_rail_na = $leak_rail_na"
.endc
.end
