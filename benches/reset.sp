Slitau reset switch bench
.csparam supply={vdd}
.option reltol=1e-4 method=gear

Vdd vdd 0 {vdd}

* discharge: 50 pF sensor and 2 pF parasitic from 0.95 V, rst through the buffer's output resistance
* The ladder is left off the node, since in the circuit it would help the switch by draining
* the node into ex as well.
Vrst rsts 0 dc 0 pwl(0 0 1u 0 1.001u {vdd})
Rrst rsts rst 500
Csense sense 0 52p
Xreset sense rst 0 slitau_reset
Xcmp sense out rst vdd 0 slitau_comp
Cout out 0 5f
.ic v(sense)=0.95

* off leakage with the node held at the fast corner's trip level and at the rail
Vhold_trip hold_trip 0 0.95
Xoff_trip hold_trip rst_off 0 slitau_reset
Vhold_rail hold_rail 0 {vdd}
Xoff_rail hold_rail rst_off 0 slitau_reset
Vrst_off rst_off_src 0 0
Rrst_off rst_off_src rst_off 500

* drain capacitance, small signal at 0 V where the junction is widest
Vdrain drain 0 dc 0 ac 1
Xcap drain rst_cap 0 slitau_reset
.include $ROOT/analog/slitau_reset.spice
.include $ROOT/analog/slitau_comp.spice
Vrst_cap rst_cap_src 0 0
Rrst_cap rst_cap_src rst_cap 500

.control
save sense rst vhold_trip#branch vhold_rail#branch vdrain#branch

* discharge and leakage
tran 10n 6u
let half = supply/2
meas tran trst when v(rst)=half rise=1
meas tran tclear when v(sense)=1m fall=1
let discharge_us = (tclear - trst)*1e6
set discharge_us = "$&discharge_us"
let tcheck = trst + 4u
meas tran sense_4us find v(sense) at=tcheck
let sense_4us_mv = sense_4us*1e3
set sense_4us_mv = "$&sense_4us_mv"
meas tran ileak_trip avg vhold_trip#branch from=3u to=6u
meas tran ileak_rail avg vhold_rail#branch from=3u to=6u
let leak_na = -ileak_trip*1e9
let leak_rail_na = -ileak_rail*1e9
set leak_na = "$&leak_na"
set leak_rail_na = "$&leak_rail_na"

* drain capacitance
ac lin 1 1meg 1meg
let cdrain = -imag(vdrain#branch)/(2*pi*1meg)
let drain_cap_ff = cdrain*1e15
set drain_cap_ff = "$&drain_cap_ff"

echo "discharge_us = $discharge_us"
echo "sense_4us_mv = $sense_4us_mv"
echo "leak_na = $leak_na"
echo "leak_rail_na = $leak_rail_na"
echo "drain_cap_ff = $drain_cap_ff"
.endc
.end
