Slitau linearity at a fixed code
* Code 4 places the 10 % to 90 % span of T_on between about 1 pF (slow) and 77 pF (fast).
* Two placement runs at 5 pF and 20 pF give the slope of T_pw against C, and the sweep then
* puts its points at set shares of T_on, so that both ends of the span are reached at every corner.

.param cpf=10

Vdda vdda 0 {vdd}
Vexc exc_src 0 PULSE(0 {vdd} 2u 2n 2n 5u 20u)
Rexc exc_src exc 1k
Ven en_src 0 {vdd}
Ren en_src en 1k

* code 4 from resistive sources
Vhi code_hi 0 {vdd}
Rca0 0 ca0 1k
Rca1 0 ca1 1k
Rca2 code_hi ca2 1k
Rca3 0 ca3 1k
Rca4 0 ca4 1k
Rca5 0 ca5 1k
Rcb0 0 cb0 1k
Rcb1 0 cb1 1k
Rcb2 code_hi cb2 1k
Rcb3 0 cb3 1k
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
set wr_singlescale
set wr_vecnames

* placement runs
alterparam cpf = 5
reset
tran 5n 7.2u
let half = v(vdda)[0]/2
meas tran rise5 when v(pwm_a)=half rise=1
meas tran fall5 when v(pwm_a)=half fall=1
let tpw5 = fall5 - rise5
set tpw5 = "$&tpw5"
let csense_pf = v(ex)*0 + 5
wrdata linearity_p5 ex pwm_a pwm_b csense_pf
alterparam cpf = 20
reset
tran 5n 7.2u
let half = v(vdda)[0]/2
meas tran rise20 when v(pwm_a)=half rise=1
meas tran fall20 when v(pwm_a)=half fall=1
let slope = (fall20 - rise20 - $tpw5)/15
set slope = "$&slope"
let csense_pf = v(ex)*0 + 20
wrdata linearity_p20 ex pwm_a pwm_b csense_pf

* sweep at set shares of T_on
set index = 0
foreach share 0.095 0.105 0.115 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.885 0.895 0.905
  let cnext = 5 + ($share*5e-6 - $tpw5)/$slope
  set cnext = "$&cnext"
  let index = $index + 1
  set index = "$&index"
  if $cnext > 0.2
    alterparam cpf = $cnext
    reset
    tran 5n 7.2u
    let csense_pf = v(ex)*0 + $cnext
    wrdata linearity_s$index ex pwm_a pwm_b csense_pf
  end
end
.endc
.end
