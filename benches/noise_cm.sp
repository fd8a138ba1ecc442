* output current noise from 10 kHz to 2 MHz, read as the voltage across the 1 kohm load
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_cm.spice
.include fixture_cm.spice

.param code=6

isig vcm drive dc 0 ac 1
ven en0 0 {vdd}

.control
noise v(iout,vcm) isig dec 50 10k 2meg 1
setplot noise2
print all
.endc
