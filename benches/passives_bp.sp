* passive block bench of the band-pass filter: the 20 kohm resistor, out and c5 at codes 0 and 15
.include ../circuits/trim_bank.spice
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_bp.spice
.include application_bp.spice

vin src vcm dc 0
ven en0 0 {vdd}

vr end vcm dc 0 ac 1
xr end vcm 0 resistor_20k

* out with the adc load, c5 with its leak to vcm; plate leaks off, 1 gohm sets the operating point
xk3 out trim3 trim2 trim1 trim0 trimf 0 0 capacitor_out_bp
xk5 c5 vcm trim3 trim2 trim1 trim0 trimf 0 0 capacitor_c5
rout out vcm 1g
iout 0 out dc 0 ac 1
ic5 0 c5 dc 0 ac 1

.save v(vcm) v(end) v(out) v(c5) i(vr)

.control
set wr_singlescale
set wr_vecnames

alterparam code=0
reset
ac dec 20 10k 10meg
wrdata code0.txt v(end,vcm) i(vr) v(out) v(c5)

alterparam code=15
reset
ac dec 20 10k 10meg
wrdata code15.txt v(end,vcm) i(vr) v(out) v(c5)
.endc
