* distortion of a 100 kHz tone, 100 mV peak unless set
.include ../circuits/bluebiquad.spice
.include fixture.spice

.param code=6
.param amplitude=0.1

vin src vcm dc 0 sin(0 {amplitude} 100k)
ven en0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
tran 2n 50u 0 5n
wrdata thd.txt v(out)-v(vcm)
.endc
