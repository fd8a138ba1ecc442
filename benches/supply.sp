* supply current, en low then high
.include ../circuits/bluebiquad.spice
.include fixture.spice

vin src vcm dc 0
ven en0 0 pwl(0 0 10u 0 10.001u {vdd})

.control
tran 10n 30u 0 20n
meas tran idd_off avg i(vdd) from=5u to=10u
meas tran idd_on avg i(vdd) from=25u to=30u
let idd_off_ua = -idd_off*1e6
let idd_ua = -idd_on*1e6
print idd_off_ua
print idd_ua
.endc
