* bluebiquad, one channel of the dxccii low-pass biquad

.subckt bluebiquad inp out vcm iref en trim3 trim2 trim1 trim0 trimf vdd vss
xcore inp out vcm iref en trim3 trim2 trim1 trim0 trimf xp1 xp1 xn1 xn1 xp2 xp2 xn2 xn2 vdd vss bluebiquad_core
.ends bluebiquad

* the filter with each follower's x and sense gate as separate ports, for the loop-break bench
.subckt bluebiquad_core inp out vcm iref en trim3 trim2 trim1 trim0 trimf xp1 xps1 xn1 xns1 xp2 xps2 xn2 xns2
+ vdd vss

xbias iref en bsrc1 btailp1 btailn1 bcas1 bsrc2 btailp2 btailn2 bcas2 vdd vss bias

* first lossy integrator: xp follower, zp into n1
xu1 inp xp1 xps1 xn1 xns1 n1 vcm vcm bsrc1 btailp1 btailn1 bcas1 vdd vss dxccii
* second: inverting xn follower, zn into out
xu2 n1 xp2 xps2 xn2 xns2 vcm out vcm bsrc2 btailp2 btailn2 bcas2 vdd vss dxccii

* 20 kohm resistors, and the capacitors of both integrating nodes
xr4 xp1 vcm vss resistor_20k
xr2 n1 vcm vss resistor_20k
xr5 xn2 vcm vss resistor_20k
xr3 out vcm vss resistor_20k
* dummy loads keep the unused followers closed
xrd1 xn1 vcm vss resistor_20k
xrd2 xp2 vcm vss resistor_20k
xk2 n1 trim3 trim2 trim1 trim0 trimf restore vss capacitor_n1
xk3 out trim3 trim2 trim1 trim0 trimf restore vss capacitor_out

* holds the banks' open bottom plates at vss whenever vcm moves them
xrestore restore vcm btailp1 vdd vss plate_restore

* estimated wiring between the blocks until the channel is drawn: about 100 um of met2 from each
* x terminal to its resistor with vias and the resistor head, and about 250 um for the n1 route
* from u1's zp to u2's y past the bank
xwx1 xp1 vss x_route
xwx2 xn1 vss x_route
xwx3 xp2 vss x_route
xwx4 xn2 vss x_route
cwn1 n1 vss 25f
cwin inp vss 15f

.ends bluebiquad_core

* estimated wiring of an x terminal to its resistor, also used by the block benches
.subckt x_route x vss
cw x vss 15f
.ends x_route

* res_high_po, one geometry for every R so that the ratios track
.subckt resistor_20k a b vss
xr a b vss sky130_fd_pr__res_high_po w=1.41 l=85.64
.ends resistor_20k

* fixed part of each node: with the bank and the wiring, each node holds about 0.61 of the nominal
* 7.96 pF at code 0 and 1.26 at code 15 at tt (model bench), the conveyors' z and y ports adding about
* 0.1 pF. The bank sits below 0.73 to 1.36 because the followers' lag at ss_hot is more than 5% of f0.
* Sized with the extracted conveyor, so that code 0 at ss_hot clears 1.04 MHz (1.043) and code 15 at
* ff_cold stays under 0.96 MHz (0.937). The ss_hot margin is the thinner, since the inverting
* follower's tails went back from 27 to 23 uA after the sizing
.subckt capacitor_n1 top trim3 trim2 trim1 trim0 trimf restore vss
xc top vss sky130_fd_pr__cap_mim_m3_1 w=48.29 l=48.29
xb top trim3 trim2 trim1 trim0 trimf restore vss trim_bank
* estimated wiring of the bank top plates
cw top vss 30f
.ends capacitor_n1

* out carries 2 pF less because the adc load makes it up
.subckt capacitor_out top trim3 trim2 trim1 trim0 trimf restore vss
xc top vss sky130_fd_pr__cap_mim_m3_1 w=36.96 l=36.96
xb top trim3 trim2 trim1 trim0 trimf restore vss trim_bank
cw top vss 30f
.ends capacitor_out
