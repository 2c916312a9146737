Slitau analog supply current with en low
.param diff=0

Ven en_src 0 0
.include $ROOT/benches/frontend.inc

* sensors
Csa sense_a 0 10p
Csb sense_b 0 10p

* Taken from a transient after 5 us, since an operating point can leave the logic undecided.
.option method=gear reltol=1e-4
.control
save vdda#branch ex sense_a
tran 10n 10u
meas tran idd_avg avg i(vdda) from=5u to=10u
let idd_na = -idd_avg*1e9
print idd_na
.endc
.end
