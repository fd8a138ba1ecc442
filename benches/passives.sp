* passive block bench: the 20 kohm resistor and both integrating nodes at codes 0 and 15
.include ../circuits/trim_bank.spice
.include ../circuits/bluebiquad.spice
.include application.spice

* pins of the filter that are not here would otherwise float
vin src vcm dc 0
ven en0 0 {vdd}

* resistor at vcm on both ends, body at vss
vr end vcm dc 0 ac 1
xr end vcm 0 resistor_20k

* node capacitors with their banks and plate leaks off, out with the adc load; 1 gohm sets the
* operating point
xk2 n1 trim3 trim2 trim1 trim0 trimf 0 0 capacitor_n1
xk3 out trim3 trim2 trim1 trim0 trimf 0 0 capacitor_out
rn1 n1 vcm 1g
rout out vcm 1g
in1 0 n1 dc 0 ac 1
iout 0 out dc 0 ac 1

.save v(vcm) v(end) v(n1) v(out) i(vr)

.control
set wr_singlescale
set wr_vecnames

alterparam code=0
reset
ac dec 20 10k 10meg
wrdata code0.txt v(end,vcm) i(vr) v(n1) v(out)

alterparam code=15
reset
ac dec 20 10k 10meg
wrdata code15.txt v(end,vcm) i(vr) v(n1) v(out)

alterparam code=0
alterparam fine=1
reset
ac dec 20 10k 10meg
wrdata fine0.txt v(end,vcm) i(vr) v(n1) v(out)
.endc
