* ripple from the filter's own vdd pin to the output, read against vcm
.include ../circuits/bluebiquad.spice
.include fixture.spice

.param code=6

vin src vcm dc 0
ven en0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
* vddb, the reference and vcm0 stay clean
alter @vdd[acmag] = 1
ac lin 10 100k 1meg
wrdata psrr.txt v(out)-v(vcm) v(vdd)
.endc
