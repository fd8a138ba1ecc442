* output offset of the band-pass filter after enable
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_bp.spice
.include fixture_bp.spice

vin src vcm dc 0
ven en0 0 pwl(0 0 1u 0 1.001u {vdd})

.control
tran 10n 20u 0 20n
let vo = v(out)-v(vcm)
meas tran vout_avg avg vo from=15u to=20u
let vout_mv_bp = vout_avg*1e3
print vout_mv_bp
.endc
