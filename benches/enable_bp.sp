* output excursion and settling of the band-pass filter after the first rise of en
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_bp.spice
.include fixture_bp.spice

vin src vcm dc 0
ven en0 0 pwl(0 0 2u 0 2.001u {vdd})

.control
tran 5n 30u 0 5n
let vo = v(out)-v(vcm)
meas tran vo_settled avg vo from=25u to=30u
let deviation = vo-vo_settled
meas tran deviation_high max deviation from=2u to=30u
meas tran deviation_low min deviation from=2u to=30u
let distance = abs(deviation)
* 1 mV is 1% of the 100 mV peak input
meas tran last_out when distance=1m cross=last
let enable_high_mv_bp = deviation_high*1e3
let enable_low_mv_bp = deviation_low*1e3
let enable_settle_us_bp = (last_out-2.001u)*1e6
print enable_high_mv_bp enable_low_mv_bp enable_settle_us_bp

* settled supply current of the filter alone; the bench's iref mirror runs from its own source
meas tran idd_avg avg i(vdd) from=25u to=30u
let idd_bp_ua = -idd_avg*1e6
print idd_bp_ua
.endc
