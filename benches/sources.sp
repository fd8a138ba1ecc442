* f0 with vcm driven through 100 ohm and 1 kohm, and with iref at 8 and 12 uA
.include ../circuits/bluebiquad.spice
.include fixture.spice

.param code=6

vin src vcm dc 0 ac 1
ven en0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10k 30meg
wrdata nominal.txt v(out)-v(vcm) v(src)-v(vcm)

foreach resistance 100 1000
  alter rcm $resistance
  ac dec 100 10k 30meg
  wrdata vcm_{$resistance}.txt v(out)-v(vcm) v(src)-v(vcm)
end
alter rcm 10

foreach current 8 12
  alter @iref0[dc] = {$current}e-6
  ac dec 100 10k 30meg
  wrdata iref_{$current}.txt v(out)-v(vcm) v(src)-v(vcm)
end
.endc
