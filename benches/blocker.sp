* gain of a 100 kHz tone beside a 10 MHz blocker, en high from the start
.include ../circuits/bluebiquad.spice
.include fixture.spice

.param code=6
.param tone=10m blocker=90m

vin src mid dc 0 sin(0 {tone} 100k)
vblock mid vcm dc 0 sin(0 {blocker} 10meg)
ven en0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
tran 2n 14u 0 4n
wrdata blocker.txt v(src)-v(vcm) v(out)-v(vcm)
.endc
