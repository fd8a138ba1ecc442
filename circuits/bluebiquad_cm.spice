* bluebiquad_cm, the current-mode low-pass channel from the same leaf cells

.subckt bluebiquad_cm iin iout vcm iref en trim3 trim2 trim1 trim0 trimf vdd vss
xcore iin iout vcm iref en trim3 trim2 trim1 trim0 trimf xp1 xp1 xn1 xn1 xp2 xp2 xn2 xn2 vdd vss
+ bluebiquad_cm_core
.ends bluebiquad_cm

* the filter with each follower's x and sense gate as separate ports, for the loop-break bench
.subckt bluebiquad_cm_core iin iout vcm iref en trim3 trim2 trim1 trim0 trimf xp1 xps1 xn1 xns1 xp2 xps2
+ xn2 xns2 vdd vss

xbias iref en bsrc1 btailp1 btailn1 bcas1 bsrc2 btailp2 btailn2 bcas2 vdd vss bias

* input node: the source current develops v(iin) across r1 and c1
xr1 iin vcm vss resistor_20k
xk1 iin trim3 trim2 trim1 trim0 trimf restore vss capacitor_in

* first lossy integrator, as in the voltage-mode filter: xp follower, zp into n1
xu1 iin xp1 xps1 xn1 xns1 n1 vcm vcm bsrc1 btailp1 btailn1 bcas1 vdd vss dxccii
xr4 xp1 vcm vss resistor_20k
xr2 n1 vcm vss resistor_20k
xk2 n1 trim3 trim2 trim1 trim0 trimf restore vss capacitor_n1

* second stage: xp follower into r5, its zp copy is the output current. It takes u1's bias lines,
* since on u2's own its xp tail runs at 9 uA and the follower's pole falls to about 5 MHz at tt
xu2 n1 xp2 xps2 xn2 xns2 iout vcm vcm bsrc1 btailp1 btailn1 bcas1 vdd vss dxccii
xr5 xp2 vcm vss resistor_20k

* dummy loads keep the unused followers closed
xrd1 xn1 vcm vss resistor_20k
xrd2 xn2 vcm vss resistor_20k

xrestore restore vcm btailp1 vdd vss plate_restore

* estimated wiring, as in bluebiquad_core
xwx1 xp1 vss x_route
xwx2 xn1 vss x_route
xwx3 xp2 vss x_route
xwx4 xn2 vss x_route
cwn1 n1 vss 25f
cwin iin vss 15f

.ends bluebiquad_cm_core

* the input node stands where out stands in the voltage-mode filter, without the adc's 2 pF but with
* the source's 0.5 pF and u1's y (0.14 pF). n1 keeps capacitor_n1, so this fixed part alone places the
* trim range: code 0 gives 1.046 MHz at ss_hot and code 15 0.953 MHz at ff_cold, extracted conveyor
.subckt capacitor_in top trim3 trim2 trim1 trim0 trimf restore vss
xc top vss sky130_fd_pr__cap_mim_m3_1 w=43.7 l=43.7
xb top trim3 trim2 trim1 trim0 trimf restore vss trim_bank
cw top vss 30f
.ends capacitor_in
