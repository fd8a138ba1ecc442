* gain of a 100 kHz input current beside a 10 MHz blocker, en high from the start
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_cm.spice
.include fixture_cm.spice

.param code=6
.param tone=2.5u blocker=2.5u

isig vcm drive dc 0 sin(0 {tone} 100k)
iblock vcm drive dc 0 sin(0 {blocker} 10meg)
ven en0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
tran 2n 14u 0 4n
wrdata blocker_cm.txt i(vdrive) i(vload)
.endc
