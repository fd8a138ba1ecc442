* ac response of the current-mode filter at every trim code
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_cm.spice
.include fixture_cm.spice

.param code=0

isig vcm drive dc 0 ac 1
ven en0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
foreach setting 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam code=$setting
  reset
  ac dec 100 10k 30meg
  wrdata code{$setting}.txt i(vload) i(vdrive)
end
.endc
