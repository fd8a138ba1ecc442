* loop gain of the band-pass filter's follower loops by double injection at each sense port
* bias, trim_bank and plate_restore are included for a configuration that lists dxccii alone
.include ../circuits/bias.spice
.include ../circuits/trim_bank.spice
.include ../circuits/plate_restore.spice
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_bp.spice
.include application_bp.spice

vin src vcm dc 0
ven en0 0 {vdd}

* loops 1 to 4 are u1.xp, u1.xn, u2.xp and u2.xn
xdut inp out vcm iref en trim3 trim2 trim1 trim0 trimf x1 s1 x2 s2 x3 s3 x4 s4 vdd 0 bluebiquad_bp_core

.param loop=1 current=0
vinj1 s1 x1 dc 0 ac {(loop==1)*(1-current)}
iinj1 0 x1 dc 0 ac {(loop==1)*current}
vinj2 s2 x2 dc 0 ac {(loop==2)*(1-current)}
iinj2 0 x2 dc 0 ac {(loop==2)*current}
vinj3 s3 x3 dc 0 ac {(loop==3)*(1-current)}
iinj3 0 x3 dc 0 ac {(loop==3)*current}
vinj4 s4 x4 dc 0 ac {(loop==4)*(1-current)}
iinj4 0 x4 dc 0 ac {(loop==4)*current}

.control
set wr_singlescale
set wr_vecnames

* every loop with c5 at its smallest, then u2.xn again with c5 at its largest
alterparam code=0
foreach k 1 2 3 4
  alterparam loop=$k
  alterparam current=0
  reset
  ac dec 50 10k 1g
  wrdata loop{$k}-code0-voltage.txt v(s{$k}) i(vinj{$k})
  alterparam current=1
  reset
  ac dec 50 10k 1g
  wrdata loop{$k}-code0-current.txt v(s{$k}) i(vinj{$k})
end
alterparam code=15
alterparam loop=4
alterparam current=0
reset
ac dec 50 10k 1g
wrdata loop4-code15-voltage.txt v(s4) i(vinj4)
alterparam current=1
reset
ac dec 50 10k 1g
wrdata loop4-code15-current.txt v(s4) i(vinj4)
.endc
