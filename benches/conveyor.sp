* conveyor block bench: follower, copy and port admittances of u1 and u2 in their filter loads
.include ../circuits/dxccii.spice
.include ../circuits/bias.spice
.include ../circuits/bluebiquad.spice

.include supplies.spice
ven en0 0 {vdd}
xbias iref en bsrc1 btailp1 btailn1 bcas1 bsrc2 btailp2 btailn2 bcas2 vdd 0 bias

* ac drive of the three runs: y voltage, x current, z voltage
.param drive_y=1 drive_x=0 drive_z=0

* u1: xp follower into its load, zp copy held at vcm, xn into a dummy load, zn at vcm
vy1 y1 vcm dc 0 ac {drive_y}
xu1 y1 xp1 xp1 xn1 xn1 zp1 vcm vcm bsrc1 btailp1 btailn1 bcas1 vdd 0 dxccii
vx1 xp1 load1 0
xr1 load1 vcm 0 resistor_20k
xw1 xp1 0 x_route
vd1 xn1 dummy1 0
xrd1 dummy1 vcm 0 resistor_20k
xw2 xn1 0 x_route
vz1 zp1 vcm dc 0 ac {drive_z}
ix1 0 xp1 dc 0 ac {drive_x}

* u2: xn follower into its load, zn copy held at vcm, xp into a dummy load, zp at vcm
vy2 y2 vcm dc 0 ac {drive_y}
xu2 y2 xp2 xp2 xn2 xn2 vcm zn2 vcm bsrc2 btailp2 btailn2 bcas2 vdd 0 dxccii
vx2 xn2 load2 0
xr2 load2 vcm 0 resistor_20k
xw3 xn2 0 x_route
vd2 xp2 dummy2 0
xrd2 dummy2 vcm 0 resistor_20k
xw4 xp2 0 x_route
vz2 zn2 vcm dc 0 ac {drive_z}
ix2 0 xn2 dc 0 ac {drive_x}

.save v(vcm) v(y1) v(xp1) v(zp1) v(y2) v(xn2) v(zn2) i(vy1) i(vx1) i(vz1) i(vy2) i(vx2) i(vz2)

.control
set wr_singlescale
set wr_vecnames

* 1 MHz falls exactly on the grid of dec 20 from 10 kHz
ac dec 20 10k 10meg
wrdata follower.txt v(y1,vcm) v(xp1,vcm) i(vy1) i(vx1) i(vz1) v(y2,vcm) v(xn2,vcm) i(vy2) i(vx2) i(vz2)

alterparam drive_y=0
alterparam drive_x=1
reset
ac dec 20 10k 10meg
wrdata xport.txt v(xp1,vcm) v(xn2,vcm) i(vx1) i(vx2)

alterparam drive_x=0
alterparam drive_z=1
reset
ac dec 20 10k 10meg
wrdata zport.txt v(zp1,vcm) v(zn2,vcm) i(vz1) i(vz2)
.endc
