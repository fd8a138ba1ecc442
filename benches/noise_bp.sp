* output noise of the band-pass filter from 10 kHz to 2 MHz
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_bp.spice
.include fixture_bp.spice

.param code=5

vin src vcm dc 0 ac 1
ven en0 0 {vdd}

.control
noise v(out,vcm) vin dec 50 10k 2meg 1
setplot noise2
print all
.endc
