Slitau ladder bench
.csparam supply={vdd}
.option reltol=1e-4 method=gear

* full scale, ex end at the rail and the sense end held at ground
Vfull_ex full_ex 0 {vdd}
Vfull_sense full_sense 0 0
Xfull full_sense full1 full2 full3 full4 full5 full_ex 0 slitau_ladder

* both branches at code 9 (segments of 8 and 1 units), the shorted segments tied as the
* closed switches would tie them
Vcode_ex code_ex 0 {vdd}
Vcode_a code_a 0 0
Vcode_b code_b 0 0
Xbranch_a code_a code_a code_a mid_a mid_a mid_a code_ex 0 slitau_ladder
Xbranch_b code_b code_b code_b mid_b mid_b mid_b code_ex 0 slitau_ladder

* distributed capacitance, every terminal on one node, tap wires included
Vspread spread 0 dc 0 ac 1
Xspread spread spread spread spread spread spread spread 0 slitau_ladder

.control
save vfull_sense#branch vcode_a#branch vcode_b#branch vspread#branch
tran 10n 1u

* full scale
meas tran ifull avg vfull_sense#branch from=0.5u to=1u
let r_full = supply/ifull
let r_full_kohm = r_full/1e3
let full_scale_error_pct = 100*(r_full/1.449meg - 1)
set r_full_kohm = "$&r_full_kohm"
set full_scale_error_pct = "$&full_scale_error_pct"

* branch mismatch, one figure per sample
meas tran icode_a avg vcode_a#branch from=0.5u to=1u
meas tran icode_b avg vcode_b#branch from=0.5u to=1u
let r_code_a = supply/icode_a
let r_code_b = supply/icode_b
let r_code9_kohm = (r_code_a + r_code_b)/2e3
let mismatch_pct = 200*(r_code_a - r_code_b)/(r_code_a + r_code_b)
set r_code9_kohm = "$&r_code9_kohm"
set mismatch_pct = "$&mismatch_pct"

* distributed capacitance
ac lin 1 1meg 1meg
let cspread = -imag(vspread#branch)/(2*pi*1meg)
let cap_ff = cspread*1e15
set cap_ff = "$&cap_ff"

echo "r_full_kohm = $r_full_kohm"
echo "full_scale_error_pct = $full_scale_error_pct"
echo "r_code9_kohm = $r_code9_kohm"
echo "mismatch_pct = $mismatch_pct"
echo "cap_ff = $cap_ff"
.endc
.end
