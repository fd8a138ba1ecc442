* passive block bench of the current-mode filter: the 20 kohm resistor, n1 and the input node at codes 0 and 15
.include ../circuits/trim_bank.spice
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_cm.spice
.include application_cm.spice

ven en0 0 {vdd}

* resistor at vcm on both ends, body at vss
vr end vcm dc 0 ac 1
xr end vcm 0 resistor_20k

* node capacitors with their banks and plate leaks off, and the filter's route loads on each node;
* 1 gohm sets the operating point. The source's capacitance is the model's own term
xk1 in trim3 trim2 trim1 trim0 trimf 0 0 capacitor_in
xk2 n1 trim3 trim2 trim1 trim0 trimf 0 0 capacitor_n1
cwin in 0 15f
cwn1 n1 0 25f
rin in vcm 1g
rn1 n1 vcm 1g
iin 0 in dc 0 ac 1
in1 0 n1 dc 0 ac 1

.save v(vcm) v(end) v(n1) v(in) i(vr)

.control
set wr_singlescale
set wr_vecnames

alterparam code=0
reset
ac dec 20 10k 10meg
wrdata code0.txt v(end,vcm) i(vr) v(n1) v(in)

alterparam code=15
reset
ac dec 20 10k 10meg
wrdata code15.txt v(end,vcm) i(vr) v(n1) v(in)
.endc
