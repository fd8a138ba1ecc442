* loop gain of the current-mode filter's two xp follower loops by double injection at each sense port
* bias, trim_bank and plate_restore are included for a configuration that lists dxccii alone. Where
* they are listed, signoff drops these copies and supplies its own
.include ../circuits/bias.spice
.include ../circuits/trim_bank.spice
.include ../circuits/plate_restore.spice
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_cm.spice
.include application_cm.spice

isig vcm drive dc 0
ven en0 0 {vdd}

* loop 1 is u1.xp and loop 3 is u2.xp, numbered as in benches/stability.sp; the dummy xn loops stay closed
xdut iin iout vcm iref en trim3 trim2 trim1 trim0 trimf x1 s1 xn1 xn1 x3 s3 xn2 xn2 vdd 0 bluebiquad_cm_core

.param loop=1 current=0
vinj1 s1 x1 dc 0 ac {(loop==1)*(1-current)}
iinj1 0 x1 dc 0 ac {(loop==1)*current}
vinj3 s3 x3 dc 0 ac {(loop==3)*(1-current)}
iinj3 0 x3 dc 0 ac {(loop==3)*current}

.control
set wr_singlescale
set wr_vecnames

foreach k 1 3
  alterparam loop=$k
  alterparam current=0
  reset
  ac dec 50 10k 1g
  wrdata loop{$k}-voltage.txt v(s{$k}) i(vinj{$k})
  alterparam current=1
  reset
  ac dec 50 10k 1g
  wrdata loop{$k}-current.txt v(s{$k}) i(vinj{$k})
end
.endc
