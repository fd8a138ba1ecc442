* bluebiquad_bp, the band-pass channel of the dxccii biquad

.subckt bluebiquad_bp inp out vcm iref en trim3 trim2 trim1 trim0 trimf vdd vss
xcore inp out vcm iref en trim3 trim2 trim1 trim0 trimf xp1 xp1 xn1 xn1 xp2 xp2 xn2 xn2 vdd vss
+ bluebiquad_bp_core
.ends bluebiquad_bp

* the filter with each follower's x and sense gate as separate ports, for the loop-break bench
.subckt bluebiquad_bp_core inp out vcm iref en trim3 trim2 trim1 trim0 trimf xp1 xps1 xn1 xns1 xp2 xps2
+ xn2 xns2 vdd vss

xbias iref en bsrc1 btailp1 btailn1 bcas1 bsrc2 btailp2 btailn2 bcas2 vdd vss bias

* input buffer: xp follower, zp into n1
xu1 inp xp1 xps1 xn1 xns1 n1 vcm vcm bsrc1 btailp1 btailn1 bcas1 vdd vss dxccii
* band-pass stage: inverting xn follower into rs and c5, zn into out
xu2 n1 xp2 xps2 xn2 xns2 vcm out vcm bsrc2 btailp2 btailn2 bcas2 vdd vss dxccii

xr4 xp1 vcm vss resistor_20k
* n1 carries no capacitor. With one on n1 as well, the three poles put the centre near 0.6 of
* the low-pass f0 at each code, out of the banks' reach
xr2 n1 vcm vss resistor_20k
xrs xn2 c5 vss resistor_12k
xk5 c5 vcm trim3 trim2 trim1 trim0 trimf restore vss capacitor_c5
* holds c5 at vcm while en is low, against the disabled driver's residual sink, so that c5 has
* nothing to recharge through out at enable. Body on vcm in its own n-well, so it conducts with en
* at vss at every corner and is off with en high
xhold c5 en vcm vcm sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xr3 out vcm vss resistor_20k
xk3 out trim3 trim2 trim1 trim0 trimf restore vss capacitor_out_bp
* dummy loads keep the unused followers closed
xrd1 xn1 vcm vss resistor_20k
xrd2 xp2 vcm vss resistor_20k

xrestore restore vcm btailp1 vdd vss plate_restore

* estimated wiring, as in the low-pass filter
xwx1 xp1 vss x_route
xwx2 xn1 vss x_route
xwx3 xp2 vss x_route
xwx4 xn2 vss x_route
cwn1 n1 vss 25f
cwin inp vss 15f

.ends bluebiquad_bp_core

* rs, 12 kohm as (20k + 20k || 20k) || 20k, so that it tracks the 20 kohm resistors. Rs c5 near r3 c3
* puts a second pole at the centre. At r3/2 the xn loop kept 63.5 degrees at code 0, ff_cold, once c5
* was cut for the trim range
.subckt resistor_12k a b vss
xr1 a b vss resistor_20k
xr2 a middle vss resistor_20k
xr3 middle b vss resistor_20k
xr4 middle b vss resistor_20k
.ends resistor_12k

* c5, about 2.3 times out at code 0 and 2.1 at code 15 (8.98 and 19.33 pF at tt, passives bench).
* Two banks give twice out's step. The fixed part sets the gain at the centre, about +0.3 dB at
* ss_hot to -0.4 dB at ff_cold, with code 0 at ss_hot above 1.04 MHz
.subckt capacitor_c5 top vcm trim3 trim2 trim1 trim0 trimf restore vss
xc top vss sky130_fd_pr__cap_mim_m3_1 w=65.6 l=65.6
xba top trim3 trim2 trim1 trim0 trimf restore vss trim_bank
xbb top trim3 trim2 trim1 trim0 trimf restore vss trim_bank
* dc path for x and the top plate, 2.5 mohm, 2.1 at ff_cold. Its leak-through at 10 kHz costs
* under 1 dB of rejection. While en is low u2's driver still sinks about 0.12 ua through it,
* which leaves x 0.29 v low at ss_hot and kicks out at enable
xl top vcm vss sky130_fd_pr__res_high_po w=0.35 l=2700
cw top vss 60f
.ends capacitor_c5

* out with a smaller fixed part than the low-pass filter's, 3.85 pF at code 0 with the 2 pF adc
* load, so that the centre clears 1.04 MHz at ss_hot code 0 with the second pole in place
.subckt capacitor_out_bp top trim3 trim2 trim1 trim0 trimf restore vss
xc top vss sky130_fd_pr__cap_mim_m3_1 w=29.1 l=29.1
xb top trim3 trim2 trim1 trim0 trimf restore vss trim_bank
cw top vss 30f
.ends capacitor_out_bp
