* f0 at one code over temperature and supply
.include ../circuits/bluebiquad.spice
.include fixture.spice

.param code=6

vin src vcm dc 0 ac 1
ven en0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
* reset reloads the netlist and its .temp, so the temperature is set after it
foreach supply 1.71 1.89
  alterparam vdd=$supply
  reset
  foreach temperature -20 27 85
    option temp=$temperature
    ac dec 100 10k 30meg
    wrdata drift_{$temperature}_{$supply}.txt v(out)-v(vcm) v(src)-v(vcm)
  end
end
.endc
