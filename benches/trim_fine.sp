* ac response of the filter at every trim code with the fine bit set
.include ../circuits/bluebiquad.spice
.include fixture.spice

.param code=0 fine=1

vin src vcm dc 0 ac 1
ven en0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
foreach setting 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam code=$setting
  reset
  ac dec 100 10k 30meg
  wrdata fine{$setting}.txt v(out)-v(vcm) v(src)-v(vcm)
end
.endc
