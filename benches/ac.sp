* dc gain of the filter
.include ../circuits/bluebiquad.spice
.include fixture.spice

vin src vcm dc 0 ac 1
ven en0 0 {vdd}

.control
ac dec 10 100 10k
let gain = db(v(out)/v(src))
let dc_gain_db = gain[0]
print dc_gain_db
.endc
