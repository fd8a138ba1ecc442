* capacitance of u2's x node in the band-pass filter, with rs to an ac ground in place of c5
.include ../circuits/dxccii.spice
.include ../circuits/bias.spice
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_bp.spice

.include supplies.spice
ven en0 0 {vdd}
xbias iref en bsrc1 btailp1 btailn1 bcas1 bsrc2 btailp2 btailn2 bcas2 vdd 0 bias

vy y vcm dc 0 ac 1

* rs as in bluebiquad_bp, its far end held at vcm
xu2 y xp xp xn xn vcm zn vcm bsrc2 btailp2 btailn2 bcas2 vdd 0 dxccii
xw1 xp 0 x_route
xw2 xn 0 x_route
xrd xp vcm 0 resistor_20k
xrs xn top 0 resistor_12k
vtop top vcm 0
vzn zn vcm 0

.control
ac dec 20 100k 10meg
let cxn = imag(i(vzn)/v(xn,vcm))/(2*pi*frequency)*1e15
meas ac cx_ff_bp find cxn at=1e6
.endc
