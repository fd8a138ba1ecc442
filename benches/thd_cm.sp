* distortion of the output current for a 100 kHz input current of 5 uA peak unless set
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_cm.spice
.include fixture_cm.spice

.param code=6
.param amplitude=5u

isig vcm drive dc 0 sin(0 {amplitude} 100k)
ven en0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
tran 2n 50u 0 5n
wrdata thd_cm.txt i(vload)
.endc
