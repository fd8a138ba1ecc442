* supply current with en high, and after en falls
.include ../circuits/bluebiquad.spice
.include fixture.spice

vin src vcm dc 0
ven en0 0 pwl(0 0 1u 0 1.001u {vdd} 15u {vdd} 15.001u 0)

.control
tran 10n 37u 0 20n
let idd = -i(vdd)
meas tran idd_on avg idd from=10u to=15u
* the bias lines discharge after the fall, so the largest of eleven 1 us averages from 10 us to 21 us
* after it. Averages, not points: the trapezoidal rule rings in this current from one point to the next
let idd_off = 0
let window = 25.001u
while window < 35.5u
  let window_end = window + 1u
  * a failed meas keeps the value before it, and 1 A fails the row
  let part = 1
  meas tran part avg idd from=$&window to=$&window_end
  if part > idd_off
    let idd_off = part
  end
  let window = window + 1u
end
let idd_ua = idd_on*1e6
let idd_off_ua = idd_off*1e6
print idd_ua
print idd_off_ua
.endc
