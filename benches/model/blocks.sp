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
* capacitances. Branch B has every switch closed: its taps alternate 10 mV about mid-rail, so
* each switch carries its own current, and its ports give the closed capacitances.
Vex ex 0 dc {vdd/2-5m} ac 0
Vsa sa 0 dc 0 ac 0
Vta1 ta1 0 dc {vdd/2-5m} ac 0
Vta2 ta2 0 dc {vdd/2-5m} ac 0
Vta3 ta3 0 dc {vdd/2-5m} ac 0
Vta4 ta4 0 dc {vdd/2-5m} ac 0
Vta5 ta5 0 dc {vdd/2-5m} ac 0
Vsb sb 0 dc {vdd/2-5m} ac 0
Vtb1 tb1 0 dc {vdd/2+5m} ac 0
Vtb2 tb2 0 dc {vdd/2-5m} ac 0
Vtb3 tb3 0 dc {vdd/2+5m} ac 0
Vtb4 tb4 0 dc {vdd/2-5m} ac 0
Vtb5 tb5 0 dc {vdd/2+5m} ac 0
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

* node capacitances at half the trip level
* The core: three runs of one point each, nodes three taps apart driven together, and the
* branches offset by one node, so no two driven nodes sit side by side.
let bias = trip/2
alter vex dc = $&bias
alter vsa dc = $&bias
alter vta1 dc = $&bias
alter vta2 dc = $&bias
alter vta3 dc = $&bias
alter vta4 dc = $&bias
alter vta5 dc = $&bias
alter vsb dc = $&bias
alter vtb1 dc = $&bias
alter vtb2 dc = $&bias
alter vtb3 dc = $&bias
alter vtb4 dc = $&bias
alter vtb5 dc = $&bias
alter vlc0 dc = $&bias
alter vlc1 dc = $&bias
alter vlc2 dc = $&bias
alter vlc3 dc = $&bias
alter vlc4 dc = $&bias
alter vlc5 dc = $&bias
alter vlc6 dc = $&bias
alter vlb dc = $&bias

alter vsa ac = 1
alter vta3 ac = 1
alter vtb1 ac = 1
alter vtb4 ac = 1
ac lin 1 1meg 1meg
let open0 = -imag(i(vsa))/(2*pi*1meg)
echo "figure open0_f = $&open0"
let open3 = -imag(i(vta3))/(2*pi*1meg)
echo "figure open3_f = $&open3"
let closed1 = -imag(i(vtb1))/(2*pi*1meg)
echo "figure closed1_f = $&closed1"
let closed4 = -imag(i(vtb4))/(2*pi*1meg)
echo "figure closed4_f = $&closed4"
alter vsa ac = 0
alter vta3 ac = 0
alter vtb1 ac = 0
alter vtb4 ac = 0

alter vta1 ac = 1
alter vta4 ac = 1
alter vtb2 ac = 1
alter vtb5 ac = 1
ac lin 1 1meg 1meg
let open1 = -imag(i(vta1))/(2*pi*1meg)
echo "figure open1_f = $&open1"
let open4 = -imag(i(vta4))/(2*pi*1meg)
echo "figure open4_f = $&open4"
let closed2 = -imag(i(vtb2))/(2*pi*1meg)
echo "figure closed2_f = $&closed2"
let closed5 = -imag(i(vtb5))/(2*pi*1meg)
echo "figure closed5_f = $&closed5"
alter vta1 ac = 0
alter vta4 ac = 0
alter vtb2 ac = 0
alter vtb5 ac = 0

alter vta2 ac = 1
alter vta5 ac = 1
alter vsb ac = 1
alter vtb3 ac = 1
ac lin 1 1meg 1meg
let open2 = -imag(i(vta2))/(2*pi*1meg)
echo "figure open2_f = $&open2"
let open5 = -imag(i(vta5))/(2*pi*1meg)
echo "figure open5_f = $&open5"
let closed0 = -imag(i(vsb))/(2*pi*1meg)
echo "figure closed0_f = $&closed0"
let closed3 = -imag(i(vtb3))/(2*pi*1meg)
echo "figure closed3_f = $&closed3"

* The ladder: every node of both branches driven together, so no current runs along the
* strings and each segment's distributed capacitance is fed half from either end, as its
* Elmore share counts it. With the neighbours held instead, a string of many units shows only
* a third of its capacitance at each end.
alter vta2 ac = 0
alter vta5 ac = 0
alter vsb ac = 0
alter vtb3 ac = 0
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
.endc
.end
