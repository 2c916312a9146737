Slitau single-mode supply and temperature coefficients of T_pw at a fixed code
* Code 13 is the 10 pF sensor's lock code at typ. The supply steps to both ends of its range at
* 27 C, and the temperature to both ends of its range at 1.2 V, within the corner's process.

.param cpf=10

Vdda vdda 0 {vdd}
Vexc exc_src 0 PULSE(0 {vdd} 2u 2n 2n 5u 20u)
Rexc exc_src exc 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

* code 13 from resistive sources
Vhi code_hi 0 {vdd}
Rca0 code_hi ca0 1k
Rca1 0 ca1 1k
Rca2 code_hi ca2 1k
Rca3 code_hi ca3 1k
Rca4 0 ca4 1k
Rca5 0 ca5 1k
Rcb0 code_hi cb0 1k
Rcb1 0 cb1 1k
Rcb2 code_hi cb2 1k
Rcb3 code_hi cb3 1k
Rcb4 0 cb4 1k
Rcb5 0 cb5 1k

Xafe exc en ca0 ca1 ca2 ca3 ca4 ca5 cb0 cb1 cb2 cb3 cb4 cb5
+ sense_a sense_b pwm_a pwm_b pwm_diff ex vdda 0 slitau_afe
.include $ROOT/analog/slitau_core.spice
.include $ROOT/analog/slitau_exbuf.spice
.include $ROOT/analog/slitau_ladders.spice
.include $ROOT/analog/slitau_afe.spice

* sensors and parasitics
Csa sense_a 0 {cpf*1e-12}
Cpa sense_a 0 2p
Csb sense_b 0 {cpf*1e-12}
Cpb sense_b 0 2p

* XOR loads as in the whole circuit
Vddl vddl 0 {vdd}
Xla pwm_a_l pwm_a vddl 0 sg13g2_buf_1
Xlb pwm_b_l pwm_b vddl 0 sg13g2_buf_1
Xld pwm_diff_l pwm_diff vddl 0 sg13g2_buf_1

.option method=gear reltol=1e-4
.control
set num_threads=1

* Every reset reloads the corner's .temp card, so each run sets its temperature after it.

* nominal
alterparam vdd = 1.2
reset
option temp = 27
tran 5n 7.2u
let half = v(vdda)[0]/2
meas tran rise_a when v(pwm_a)=half rise=1
meas tran fall_a when v(pwm_a)=half fall=1
let tpw_nominal = fall_a - rise_a
let vdd_nominal = v(vdda)[0]
set tpw_nominal = "$&tpw_nominal"
set vdd_nominal = "$&vdd_nominal"
echo "nominal: vdd $vdd_nominal V, tpw $tpw_nominal s"

* low supply
alterparam vdd = 1.08
reset
option temp = 27
tran 5n 7.2u
let half = v(vdda)[0]/2
meas tran rise_a when v(pwm_a)=half rise=1
meas tran fall_a when v(pwm_a)=half fall=1
let tpw_low_supply = fall_a - rise_a
let vdd_low_supply = v(vdda)[0]
set tpw_low_supply = "$&tpw_low_supply"
set vdd_low_supply = "$&vdd_low_supply"
echo "low_supply: vdd $vdd_low_supply V, tpw $tpw_low_supply s"

* high supply
alterparam vdd = 1.32
reset
option temp = 27
tran 5n 7.2u
let half = v(vdda)[0]/2
meas tran rise_a when v(pwm_a)=half rise=1
meas tran fall_a when v(pwm_a)=half fall=1
let tpw_high_supply = fall_a - rise_a
let vdd_high_supply = v(vdda)[0]
set tpw_high_supply = "$&tpw_high_supply"
set vdd_high_supply = "$&vdd_high_supply"
echo "high_supply: vdd $vdd_high_supply V, tpw $tpw_high_supply s"

* cold
alterparam vdd = 1.2
reset
option temp = -20
tran 5n 7.2u
let half = v(vdda)[0]/2
meas tran rise_a when v(pwm_a)=half rise=1
meas tran fall_a when v(pwm_a)=half fall=1
let tpw_cold = fall_a - rise_a
let vdd_cold = v(vdda)[0]
set tpw_cold = "$&tpw_cold"
set vdd_cold = "$&vdd_cold"
echo "cold: vdd $vdd_cold V, tpw $tpw_cold s"

* hot
reset
option temp = 85
tran 5n 7.2u
let half = v(vdda)[0]/2
meas tran rise_a when v(pwm_a)=half rise=1
meas tran fall_a when v(pwm_a)=half fall=1
let tpw_hot = fall_a - rise_a
let vdd_hot = v(vdda)[0]
set tpw_hot = "$&tpw_hot"
set vdd_hot = "$&vdd_hot"
echo "hot: vdd $vdd_hot V, tpw $tpw_hot s"

let supply_coeff = 100*($tpw_high_supply - $tpw_low_supply)/($tpw_nominal*($vdd_high_supply - $vdd_low_supply))
let temp_coeff = 1e6*($tpw_hot - $tpw_cold)/($tpw_nominal*105)
let tpw_ns = $tpw_nominal*1e9
echo "tpw_ns = $&tpw_ns"
echo "supply_coeff_pct_per_v = $&supply_coeff"
echo "temp_coeff_ppm_per_k = $&temp_coeff"
.endc
.end
