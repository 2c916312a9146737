Slitau excitation buffer bench
.csparam supply={vdd}
.option reltol=1e-4 method=gear

* supplies as in the whole circuit, the analog blocks on vdda
* Both supplies ramp up from 0 V, because at ss and -20 C with bcs passives every operating-point
* method failed on this netlist (gmin and source stepping alike).
Vdda vdda 0 pwl(0 0 20n {vdd})
Vddl vddl 0 pwl(0 0 20n {vdd})

* excitation and code from kit drivers on the logic supply, en through 1 kOhm
* Code 2 closes the ex-end switch, so ex sees the most switch and tap capacitance of any
* steady code.
Vexc exc_logic 0 dc 0 pwl(0 0 1u 0 1.0001u {vdd} 6u {vdd} 6.0001u 0)
Xexc_drive exc exc_logic vddl 0 sg13g2_buf_1
Ven en_src 0 pwl(0 0 0.2u 0 0.202u {vdd})
Ren en_src en 1k
Vcode_high code_high 0 {vdd}
Vcode_low code_low 0 0
Xcode_high code_one code_high vddl 0 sg13g2_buf_1
Xcode_low code_zero code_low vddl 0 sg13g2_buf_1

* the analog top: buffer, both ladders with their switches, reset switches, comparators, XORs
Xafe exc en code_zero code_one code_zero code_zero code_zero code_zero
+ code_zero code_one code_zero code_zero code_zero code_zero
+ sense_a sense_b pwm_a pwm_b pwm_diff ex vdda 0 slitau_afe
.include $ROOT/analog/slitau_core.spice
.include $ROOT/analog/slitau_exbuf.spice
.include $ROOT/analog/slitau_ladders.spice
.include $ROOT/analog/slitau_afe.spice

* 10 pF sensors, 2 pF parasitics, pulse outputs into their logic inputs
Csa sense_a 0 10p
Csb sense_b 0 10p
Cpa sense_a 0 2p
Cpb sense_b 0 2p
Xpwm_a_load pwm_a_buffered pwm_a vddl 0 sg13g2_buf_1
Xpwm_b_load pwm_b_buffered pwm_b vddl 0 sg13g2_buf_1
Xpwm_diff_load pwm_diff_buffered pwm_diff vddl 0 sg13g2_buf_1

* output resistance probe
* 100 uA is what both ladders draw at code 1 when an on-phase starts. It is stepped late in each
* phase, once the sensors have settled and the ladders carry no current.
Iprobe ex 0 pwl(0 0 5u 0 5.01u 100u 5.6u 100u 5.61u 0 10u 0 10.01u -100u 10.6u -100u 10.61u 0)

.control
save ex xafe.rst
tran 1n 10.7u 0 10n

* edges into the load, 10 % to 90 %, once the supplies and en are up
let low = 0.1*supply
let high = 0.9*supply
meas tran ex_low_rise when v(ex)=low rise=1 td=0.5u
meas tran ex_high_rise when v(ex)=high rise=1 td=0.5u
meas tran ex_high_fall when v(ex)=high fall=1 td=0.5u
meas tran ex_low_fall when v(ex)=low fall=1 td=0.5u
let rise_ns = (ex_high_rise - ex_low_rise)*1e9
let fall_ns = (ex_low_fall - ex_high_fall)*1e9
set rise_ns = "$&rise_ns"
set fall_ns = "$&fall_ns"

* break-before-make, each signal within 10 % of ground before the other leaves it
meas tran rst_low_fall when v(xafe.rst)=low fall=1 td=0.5u
meas tran rst_low_rise when v(xafe.rst)=low rise=1 td=5u
let bbm_on_ns = (ex_low_rise - rst_low_fall)*1e9
let bbm_off_ns = (rst_low_rise - ex_low_fall)*1e9
set bbm_on_ns = "$&bbm_on_ns"
set bbm_off_ns = "$&bbm_off_ns"

* output resistance, high and low
meas tran ex_high_free find v(ex) at=4.99u
meas tran ex_high_loaded find v(ex) at=5.59u
meas tran ex_low_free find v(ex) at=9.99u
meas tran ex_low_loaded find v(ex) at=10.59u
let r_out_high = (ex_high_free - ex_high_loaded)/100u
let r_out_low = (ex_low_loaded - ex_low_free)/100u
set r_out_high_ohm = "$&r_out_high"
set r_out_low_ohm = "$&r_out_low"

echo "rise_ns = $rise_ns"
echo "fall_ns = $fall_ns"
echo "bbm_on_ns = $bbm_on_ns"
echo "bbm_off_ns = $bbm_off_ns"
echo "r_out_high_ohm = $r_out_high_ohm"
echo "r_out_low_ohm = $r_out_low_ohm"
.endc
.end
