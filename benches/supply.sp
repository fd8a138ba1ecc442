* supply current with en high, and after en falls
.include ../circuits/bluebiquad.spice
.include fixture.spice

vin src vcm dc 0
ven en0 0 pwl(0 0 1u 0 1.001u {vdd} 15u {vdd} 15.001u 0)

.control
tran 10n 36u 0 20n
let idd = -i(vdd)
meas tran idd_on avg idd from=10u to=15u
* the bias lines discharge through their pull-downs, so the largest current from 10 us after the fall
meas tran idd_off max idd from=25.001u to=36u
let idd_ua = idd_on*1e6
let idd_off_ua = idd_off*1e6
print idd_ua
print idd_off_ua
.endc
