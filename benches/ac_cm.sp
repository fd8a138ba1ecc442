* dc current gain and supply current of the current-mode filter
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_cm.spice
.include fixture_cm.spice

isig vcm drive dc 0 ac 1
ven en0 0 {vdd}

.control
op
let idd_cm_ua = -i(vdd)*1e6
let iout_offset_cm_na = i(vload)*1e9
print idd_cm_ua iout_offset_cm_na

ac dec 10 100 10k
let gain = db(i(vload)/i(vdrive))
let dc_gain_cm_db = gain[0]
print dc_gain_cm_db
.endc
