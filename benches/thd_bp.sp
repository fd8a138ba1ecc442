* distortion of the band-pass filter at its centre, 1 MHz, 100 mV peak
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_bp.spice
.include fixture_bp.spice

.param code=5

vin src vcm dc 0 sin(0 0.1 1meg)
ven en0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
tran 1n 16u 0 2n
wrdata thd.txt v(out)-v(vcm)
.endc
