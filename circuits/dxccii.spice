* dual-X second-generation current conveyor

* each follower senses its x through its own port (xps, xns), joined to x one level up,
* so that a bench can break the loop there with nothing ideal inside the cell
.subckt dxccii y xp xps xn xns zp zn vcm bsrc btailp btailn bcas vdd vss

* xp follower input pair, body tied to the tail in its own p-well
* 40/1 at about 9 uA a device: weak inversion for headroom. A larger gate loads x at the loop break,
* where the pair is driven differentially
xm1 dp xps tp tp sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 op y tp tp sky130_fd_pr__nfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* wide tail with a low saturation voltage; its drain is near 0.13 V at ss_cold with y 100 mV low
xm3 tp btailp vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58
* wide loads keep the diode's drain near 0.56 V at ss_cold, room for the pair at the positive peak
xm4 dp dp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm5 op dp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* compensation to vss, the drivers' source rail, so x carries no miller capacitance
* 1.8 pF with 1.4 kohm: a larger resistor costs gain margin at ss_cold
xcp cp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrp op cp vss sky130_fd_pr__res_high_po w=1.41 l=6

* xp output stage and zp copy, identical so that their output conductances cancel
* nfet drivers at w/l 0.375: about 0.45 V of overdrive for low noise, and still saturated at ss_hot
* when x sinks 15 uA 100 mV below vcm
xm6 xp op vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8 zp op vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
* pfet sources from a bias line, 0.4 V of overdrive: the kit's pfet makes less than half the
* noise of its nfet for the same transconductance. The line sets 13 uA in u1 for blockers and 10 uA in u2
xm7 xp bsrc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm9 zp bsrc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* xn follower: differential difference pairs (y, vcm) and (xn, vcm)
* 14/2, moderate inversion: wider pairs lower the noise but narrow the linear range
xm10 dn y ta ta sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm11 on vcm ta ta sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm12 dn xns tb tb sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
xm13 on vcm tb tb sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
* cascoded tails on their own line, about 23 uA each in u2 and 9 uA in u1, whose xn follower
* only drives a dummy load
xm14 ca btailn vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm15 cb btailn vss vss sky130_fd_pr__nfet_01v8 w=160 l=4 ad=46.4 as=46.4 pd=320.58 ps=320.58
xm22 ta bcas ca vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xm23 tb bcas cb vss sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* a current imbalance between the sides becomes second harmonic, so the loads are large and
* degenerated. l = 1 rather than 1.5 for a lower gate voltage and a higher mirror pole
xm16 dn dn ld1 vdd sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
xm17 on dn ld2 vdd sky130_fd_pr__pfet_01v8 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
* 6.7 kohm drops 0.15 V at 23 uA
xrl1 vdd ld1 vss sky130_fd_pr__res_high_po w=2.85 l=58.5
xrl2 vdd ld2 vss sky130_fd_pr__res_high_po w=2.85 l=58.5
* 1.06 pF with 7.4 kohm. The pairs must supply this capacitor's current at the drivers' harmonics,
* so a larger one raises the distortion and a smaller one leaves under 65 degrees at ss_cold
xcn cn vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xrn on cn vss sky130_fd_pr__res_high_po w=1.41 l=32

* xn output stage and zn copy, sized as on the xp side
xm18 xn on vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm20 zn on vss vss sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm19 xn bsrc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm21 zn bsrc vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends dxccii
