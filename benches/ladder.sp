Slitau ladder array bench
.csparam supply={vdd}
.option reltol=1e-4 method=gear

* full scale of each branch, ex ends at the rail and sense ends held at ground
Vfull_ex full_ex 0 {vdd}
Vfull_a full_a 0 0
Vfull_b full_b 0 0
Xfull full_a fa1 fa2 fa3 fa4 fa5 full_ex full_b fb1 fb2 fb3 fb4 fb5 full_ex 0 slitau_ladders

* both branches at code 9 (segments of 8 and 1 units), the shorted segments tied as the
* closed switches would tie them
Vcode_ex code_ex 0 {vdd}
Vcode_a code_a 0 0
Vcode_b code_b 0 0
Xcode code_a code_a code_a mid_a mid_a mid_a code_ex code_b code_b code_b mid_b mid_b mid_b code_ex 0
+ slitau_ladders

* distributed capacitance of each branch, every terminal of it on one node, the other
* branch grounded
Vspread_a spread_a 0 dc 0 ac 1
Vspread_b spread_b 0 dc 0 ac 1
Xspread_a spread_a spread_a spread_a spread_a spread_a spread_a spread_a 0 0 0 0 0 0 0 0 slitau_ladders
Xspread_b 0 0 0 0 0 0 0 spread_b spread_b spread_b spread_b spread_b spread_b spread_b 0 slitau_ladders

.control
set num_threads=1
save vfull_a#branch vfull_b#branch vcode_a#branch vcode_b#branch vspread_a#branch vspread_b#branch
tran 10n 1u

* full scale
meas tran ifull_a avg vfull_a#branch from=0.5u to=1u
meas tran ifull_b avg vfull_b#branch from=0.5u to=1u
let r_full_a = supply/ifull_a
let r_full_b = supply/ifull_b
let r_full_a_kohm = r_full_a/1e3
let r_full_b_kohm = r_full_b/1e3
let r_full_kohm = (r_full_a + r_full_b)/2e3
let error_a = 100*(r_full_a/1.449meg - 1)
let error_b = 100*(r_full_b/1.449meg - 1)
let full_scale_error_pct = error_a
if abs(error_b) > abs(error_a)
  let full_scale_error_pct = error_b
end
set r_full_a_kohm = "$&r_full_a_kohm"
set r_full_b_kohm = "$&r_full_b_kohm"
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
let cap_a = -imag(vspread_a#branch)/(2*pi*1meg)
let cap_b = -imag(vspread_b#branch)/(2*pi*1meg)
let cap_a_ff = cap_a*1e15
let cap_b_ff = cap_b*1e15
let cap_ff = cap_a_ff
if cap_b_ff > cap_a_ff
  let cap_ff = cap_b_ff
end
set cap_a_ff = "$&cap_a_ff"
set cap_b_ff = "$&cap_b_ff"
set cap_ff = "$&cap_ff"

echo "r_full_kohm = $r_full_kohm"
echo "r_full_a_kohm = $r_full_a_kohm"
echo "r_full_b_kohm = $r_full_b_kohm"
echo "full_scale_error_pct = $full_scale_error_pct"
echo "r_code9_kohm = $r_code9_kohm"
echo "mismatch_pct = $mismatch_pct"
echo "cap_a_ff = $cap_a_ff"
echo "cap_b_ff = $cap_b_ff"
echo "cap_ff = $cap_ff"
.endc
.end
