* output kick of a band-pass trim code change after power-up and from a settled operating point
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_bp.spice
.include fixture_bp.spice

.param code=0

vin src vcm dc 0
ven en0 vdd dc 0

.control
* the fixture's supplies are dc at {vdd}, so they are turned into ramps here
let supply = @vdd[dc]
let middle = supply/2
alter @vdd[pwl] = [ 0 0 10u $&supply ]
alter @vbench[pwl] = [ 0 0 10u $&supply ]
alter @vcm0[pwl] = [ 0 0 10u $&middle ]
alter @iref0[pwl] = [ 0 0 10u 10u ]

* code 0 to 8 at 40 us, back to 0 at 70 us, and 0 to 8 again at 100 us
alter @vt3[pwl] = [ 0 0 40u 0 40.01u $&supply 70u $&supply 70.01u 0 100u 0 100.01u $&supply ]

tran 5n 130u 0 5n
let vo = v(out)-v(vcm)

* msb plate of one of the c5 banks just before the first change
meas tran plate_v avg v(xdut.xcore.xk5.xba.p3) from=35u to=40u

* first change, from the plates left by the ramp
meas tran first_settled avg vo from=65u to=70u
let first = vo-first_settled
meas tran first_high max first from=40u to=70u
meas tran first_low min first from=40u to=70u
* last sample outside 1 mV, taken from the vectors so that a change with no kick reads 0
let outside = (abs(first) gt 1m) * (time ge 40u) * (time le 70u) * time
let first_last = vecmax(outside)

* the same change again, from plates that the switches held at vss
meas tran again_settled avg vo from=125u to=130u
let again = vo-again_settled
meas tran again_high max again from=100u to=130u
meas tran again_low min again from=100u to=130u

* each kick is the larger excursion with its sign
let code_kick_mv_bp = first_high*1e3
if abs(first_low) > abs(first_high)
  let code_kick_mv_bp = first_low*1e3
end
let settled_kick_mv_bp = again_high*1e3
if abs(again_low) > abs(again_high)
  let settled_kick_mv_bp = again_low*1e3
end
let code_settle_us_bp = 0
if first_last > 40u
  let code_settle_us_bp = (first_last-40u)*1e6
end
let plate_mv_bp = plate_v*1e3
print code_kick_mv_bp code_settle_us_bp settled_kick_mv_bp plate_mv_bp
.endc
