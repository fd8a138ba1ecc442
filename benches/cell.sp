* conveyor block bench: gains, x-node capacitance, follower bandwidth, dda linearity
.include ../circuits/dxccii.spice
.include ../circuits/bias.spice
.include ../circuits/bluebiquad.spice

.include supplies.spice
ven en0 0 {vdd}
xbias iref en bsrc1 btailp1 btailn1 bcas1 bsrc2 btailp2 btailn2 bcas2 vdd 0 bias

vy y vcm dc 0 ac 1

* every x terminal carries the filter's estimated route to its resistor
xw1 xpa1 0 x_route
xw2 xna1 0 x_route
xw3 xpa 0 x_route
xw4 xna 0 x_route
xw5 xpb 0 x_route
xw6 xnb1 0 x_route
xw7 xpb2 0 x_route
xw8 xnb 0 x_route

* each follower is measured on the bias lines of the position that uses it: xp as u1, xn as u2
* conveyors with the loads they have in the filter
xa1 y xpa1 xpa1 xna1 xna1 zpa1 zna1 vcm bsrc1 btailp1 btailn1 bcas1 vdd 0 dxccii
xr1 xpa1 vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
xr2 xna1 vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
xr3 zpa1 vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
xr4 zna1 vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
xa y xpa xpa xna xna zpa zna vcm bsrc2 btailp2 btailn2 bcas2 vdd 0 dxccii
xr5 xpa vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
xr6 xna vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
xr7 zpa vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
xr8 zna vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.64

* conveyors whose z outputs are held at vcm, so that their currents can be read
xb1 y xpb xpb xnb1 xnb1 zpb vcm vcm bsrc1 btailp1 btailn1 bcas1 vdd 0 dxccii
xr9 xpb vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
xr10 xnb1 vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
vzp zpb vcm 0
xb y xpb2 xpb2 xnb xnb vcm znb vcm bsrc2 btailp2 btailn2 bcas2 vdd 0 dxccii
xr11 xpb2 vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
xr12 xnb vcm 0 sky130_fd_pr__res_high_po w=1.41 l=85.64
vzn znb vcm 0

.control
set wr_singlescale
set wr_vecnames

ac dec 50 100k 1g
let gain_zp = real(v(zpa1,vcm)/v(y,vcm))
let gain_zn = real(v(zna,vcm)/v(y,vcm))
let stage_gain_p = gain_zp[0]
let stage_gain_n = gain_zn[0]
print stage_gain_p stage_gain_n
let yxp = i(vzp)/v(xpb,vcm)
let yxn = i(vzn)/v(xnb,vcm)
let cxp = imag(yxp)/(2*pi*frequency)*1e15
let cxn = imag(yxn)/(2*pi*frequency)*1e15
meas ac cx_ff find cxp at=1e6
meas ac cx_ff find cxn at=1e6
let hp = db(v(xpb,vcm)/v(y,vcm))
let hn = db(v(xnb,vcm)/v(y,vcm))
meas ac bw_xp when hp=-3
meas ac bw_xn when hn=-3
let bw_xp_mhz = bw_xp/1e6
let bw_xn_mhz = bw_xn/1e6
print bw_xp_mhz bw_xn_mhz

dc vy -0.1 0.1 0.005
wrdata sweep.txt v(xna,vcm) v(xa.ca) v(xa.cb) v(xa.ta) v(xa.tb) v(xa1.tp)
.endc
