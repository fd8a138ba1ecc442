* output offset after enable
.include ../circuits/bluebiquad.spice
.include fixture.spice

vin src vcm dc 0
ven en0 0 pwl(0 0 1u 0 1.001u {vdd})

.control
tran 10n 20u 0 20n
let vo = v(out)-v(vcm)
meas tran vout_avg avg vo from=15u to=20u
let vout_mv = vout_avg*1e3
print vout_mv
.endc
