Slitau model: ladder, switch and buffer resistance, trip point and node capacitance
.include @HEADER@
.include @NETLIST@
@INCLUDES@
.csparam supply={vdd}
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k
Vbit_low bit_low_src 0 0
Rbit_low bit_low_src bit_low 1k
Vbit_high bit_high_src 0 {vdd}
Rbit_high bit_high_src bit_high 1k

* ladder resistance, branch A of the array with branch B grounded
* The sense end sits at half the typical trip level and the taps are free, so each segment
* carries the charging current of the middle of a ramp.
Vlr_sense lr0 0 {0.325*vdd}
Vlr_ex lr6 0 {vdd}
Xladder_r lr0 lr1 lr2 lr3 lr4 lr5 lr6 0 0 0 0 0 0 0 0 slitau_ladders

* ladder node capacitance, every node held, branch B on one held node
Vlc0 lc0 0 dc 0 ac 0
Vlc1 lc1 0 dc 0 ac 0
Vlc2 lc2 0 dc 0 ac 0
Vlc3 lc3 0 dc 0 ac 0
Vlc4 lc4 0 dc 0 ac 0
Vlc5 lc5 0 dc 0 ac 0
Vlc6 lc6 0 dc 0 ac 0
Vlb lb 0 dc 0 ac 0
Xladder_c lc0 lc1 lc2 lc3 lc4 lc5 lc6 lb lb lb lb lb lb lb 0 slitau_ladders

* buffer output resistance, ex high, unloaded and loaded by 10 uA
Vexc exc_src 0 {vdd}
Rexc exc_src exc 1k
Xbuffer_free exc en ex_free rst_free vdd 0 slitau_exbuf
Xbuffer_load exc en ex_load rst_load vdd 0 slitau_exbuf
Iload ex_load 0 10u

* core, every port held
* Branch A has every switch open: its comparator gives the trip point and its ports the open
* capacitances. Branch B has every switch closed: its taps alternate 10 mV about the level of
* vlevel_b, so each switch carries its own current, and its ports give the closed capacitances.
* In the transient every port follows one slow ramp from just below 0 to just above the supply.
* Its operating point takes the dc values, so the ramp holds -50 mV for a while before it starts.
Vlevel_a level_a 0 dc {vdd/2-5m} pwl(0 -50m @RAMP_START_S@ -50m @RAMP_END_S@ {vdd+50m})
Vlevel_b level_b 0 dc {vdd/2} pwl(0 -50m @RAMP_START_S@ -50m @RAMP_END_S@ {vdd+50m})
Vex ex level_b dc -5m
Vsa sa 0 dc 0 pwl(0 -50m @RAMP_START_S@ -50m @RAMP_END_S@ {vdd+50m})
Vta1 ta1 level_a dc 0
Vta2 ta2 level_a dc 0
Vta3 ta3 level_a dc 0
Vta4 ta4 level_a dc 0
Vta5 ta5 level_a dc 0
Vsb sb level_b dc -5m
Vtb1 tb1 level_b dc 5m
Vtb2 tb2 level_b dc -5m
Vtb3 tb3 level_b dc 5m
Vtb4 tb4 level_b dc -5m
Vtb5 tb5 level_b dc 5m
Xcore ex 0 en sa sb ta1 ta2 ta3 ta4 ta5 tb1 tb2 tb3 tb4 tb5
+ bit_high bit_high bit_high bit_high bit_high bit_high bit_low bit_low bit_low bit_low bit_low bit_low
+ pwm_a pwm_b pwm_diff vdd 0 slitau_core

.control
set num_threads=1
set numdgt=10
let half = supply/2
echo "figure vdd_v = $&supply"

* trip point of comparator A, coarse then fine
* Every other source keeps its value through both sweeps, so the first point also gives the
* resistances.
dc vsa 0 $&supply 10m
meas dc trip_coarse find v(sa) when v(xcore.cmp_a)=half rise=1
let current = -i(vlr_ex)[0]
let seg0 = (v(lr1)[0] - v(lr0)[0])/current
echo "figure segment0_ohm = $&seg0"
let seg1 = (v(lr2)[0] - v(lr1)[0])/current
echo "figure segment1_ohm = $&seg1"
let seg2 = (v(lr3)[0] - v(lr2)[0])/current
echo "figure segment2_ohm = $&seg2"
let seg3 = (v(lr4)[0] - v(lr3)[0])/current
echo "figure segment3_ohm = $&seg3"
let seg4 = (v(lr5)[0] - v(lr4)[0])/current
echo "figure segment4_ohm = $&seg4"
let seg5 = (v(lr6)[0] - v(lr5)[0])/current
echo "figure segment5_ohm = $&seg5"
let out_ohm = (v(ex_free)[0] - v(ex_load)[0])/10u
echo "figure buffer_out_ohm = $&out_ohm"
let ex_high = v(ex_free)[0]
echo "figure ex_high_v = $&ex_high"

* switch currents down the alternating taps of branch B
let sw0 = i(vsb)[0]
let sw1 = -i(vtb1)[0] - sw0
let sw2 = i(vtb2)[0] - sw1
let sw3 = -i(vtb3)[0] - sw2
let sw4 = i(vtb4)[0] - sw3
let sw5 = -i(vtb5)[0] - sw4
echo "figure switch5_current = $&sw5"
let sw_ex = i(vex)[0]
echo "figure switch_ex_current = $&sw_ex"
let on0 = 10m/sw0
echo "figure switch0_on_ohm = $&on0"
let on1 = 10m/sw1
echo "figure switch1_on_ohm = $&on1"
let on2 = 10m/sw2
echo "figure switch2_on_ohm = $&on2"
let on3 = 10m/sw3
echo "figure switch3_on_ohm = $&on3"
let on4 = 10m/sw4
echo "figure switch4_on_ohm = $&on4"
let on5 = 10m/sw5
echo "figure switch5_on_ohm = $&on5"
let on_ohm = (on0 + on1 + on2 + on3 + on4 + on5)/6

let fine_low = trip_coarse - 10m
let fine_high = trip_coarse + 10m
dc vsa $&fine_low $&fine_high 0.1m
meas dc trip find v(sa) when v(xcore.cmp_a)=half rise=1
let trip_frac = trip/supply
echo "figure trip_v = $&trip"
echo "figure trip_frac = $&trip_frac"
let bias = trip/2
set bias_level = "$&bias"

* closed-switch resistance against the level of branch B
dc vlevel_b 0 @LEVEL_STOP_V@ @LEVEL_STEP_V@
let sweep0 = i(vsb)
let sweep1 = -i(vtb1) - sweep0
let sweep2 = i(vtb2) - sweep1
let sweep3 = -i(vtb3) - sweep2
let sweep4 = i(vtb4) - sweep3
let sweep5 = -i(vtb5) - sweep4
let on_level = (10m/sweep0 + 10m/sweep1 + 10m/sweep2 + 10m/sweep3 + 10m/sweep4 + 10m/sweep5)/6
@SWITCH_LEVELS@

* The ladder: every node of both branches driven together, so no current runs along the
* strings and each segment's distributed capacitance is fed half from either end, as its
* Elmore share counts it. With the neighbours held instead, a string of many units shows only
* a third of its capacitance at each end.
alter vlc0 dc = $bias_level
alter vlc1 dc = $bias_level
alter vlc2 dc = $bias_level
alter vlc3 dc = $bias_level
alter vlc4 dc = $bias_level
alter vlc5 dc = $bias_level
alter vlc6 dc = $bias_level
alter vlb dc = $bias_level
alter vlc0 ac = 1
alter vlc1 ac = 1
alter vlc2 ac = 1
alter vlc3 ac = 1
alter vlc4 ac = 1
alter vlc5 ac = 1
alter vlc6 ac = 1
alter vlb ac = 1
ac lin 1 1meg 1meg
let ladder0 = -imag(i(vlc0))/(2*pi*1meg)
echo "figure ladder0_f = $&ladder0"
let ladder1 = -imag(i(vlc1))/(2*pi*1meg)
echo "figure ladder1_f = $&ladder1"
let ladder2 = -imag(i(vlc2))/(2*pi*1meg)
echo "figure ladder2_f = $&ladder2"
let ladder3 = -imag(i(vlc3))/(2*pi*1meg)
echo "figure ladder3_f = $&ladder3"
let ladder4 = -imag(i(vlc4))/(2*pi*1meg)
echo "figure ladder4_f = $&ladder4"
let ladder5 = -imag(i(vlc5))/(2*pi*1meg)
echo "figure ladder5_f = $&ladder5"

* Core capacitance against level, from the current into each port on the slow ramp.
* Every port moves together, so a closed switch's channel charge is shared by its two taps as
* on a ramp, and coupling between the taps drops out. Near the trip the comparators' kickback
* sits on both sense ports alike; the model uses only their difference.
alter vex dc = 0
alter vsb dc = 0
alter vtb1 dc = 0
alter vtb2 dc = 0
alter vtb3 dc = 0
alter vtb4 dc = 0
alter vtb5 dc = 0
tran 10n @RAMP_STOP_S@ 0 10n
let open0 = -i(vsa)/@RAMP_SLOPE@
let open1 = -i(vta1)/@RAMP_SLOPE@
let open2 = -i(vta2)/@RAMP_SLOPE@
let open3 = -i(vta3)/@RAMP_SLOPE@
let open4 = -i(vta4)/@RAMP_SLOPE@
let open5 = -i(vta5)/@RAMP_SLOPE@
let closed0 = -i(vsb)/@RAMP_SLOPE@
let closed1 = -i(vtb1)/@RAMP_SLOPE@
let closed2 = -i(vtb2)/@RAMP_SLOPE@
let closed3 = -i(vtb3)/@RAMP_SLOPE@
let closed4 = -i(vtb4)/@RAMP_SLOPE@
let closed5 = -i(vtb5)/@RAMP_SLOPE@
@CAP_LEVELS@
.endc
.end
