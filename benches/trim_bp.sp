* ac response of the band-pass filter at every trim code
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_bp.spice
.include fixture_bp.spice

.param code=0

vin src vcm dc 0 ac 1
ven en0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
foreach setting 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam code=$setting
  reset
  ac dec 100 10k 30meg
  wrdata code{$setting}.txt v(out)-v(vcm) v(src)-v(vcm)
end
.endc
