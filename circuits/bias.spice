* bias network with enable

* en low keeps every line at a trickle of about 1/800 of its current and holds bsrc at vdd, so that
* each follower still holds its X at vcm with its drivers off and the output sits at vcm while disabled
.subckt bias iref en bsrc1 btailp1 btailn1 bcas1 bsrc2 btailp2 btailn2 bcas2 vdd vss

* reference diode, always on, so iref stays at its diode voltage while en is low
* wide for a trickle copy of a few nA, about 0.3 V of degeneration for noise
xm1 iref iref sr1 vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58
xr1 sr1 vss vss sky130_fd_pr__res_high_po w=0.35 l=27

* 2.5 uA into the pfet master, degenerated like the reference, cut by en
xm2 mn iref sr2 vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr2 sr2 vss vss sky130_fd_pr__res_high_po w=0.35 l=108
xs2 pg en mn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* trickle, about 3 nA: the master's only current while en is low
* three 0.42/16 in series, since the kit's 0.42/20 gives no operating point at ss
xm3a pg iref tr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3b tr1 iref tr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3c tr2 iref sr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet master, 8/2 so that pg sits near 0.5 V at ss_cold, above the main copy's degeneration
xm4 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* nfet lines: a pg copy into a diode for each line
* tail diodes 40/4 carry a quarter of a 160/4 tail at its density
* cascode diodes put the tails' drains near 0.1 V at ss_cold at their own position's current

* position 1: 18.7 uA xp tail, two 9 uA xn tails
xm5 btailp1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=15.7 l=2 ad=4.553 as=4.553 pd=31.98 ps=31.98
xm6 btailp1 btailp1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm7 btailn1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.35 l=2 ad=2.132 as=2.132 pd=15.28 ps=15.28
xm8 btailn1 btailn1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm9 bcas1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm10 bcas1 bcas1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* position 2: 9 uA xp tail, two 23 uA xn tails
xm11 btailp2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=7.2 l=2 ad=2.088 as=2.088 pd=14.98 ps=14.98
xm12 btailp2 btailp2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm13 btailn2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=21.1 l=2 ad=6.119 as=6.119 pd=42.78 ps=42.78
xm14 btailn2 btailn2 vss vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm15 bcas2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xm16 bcas2 bcas2 vss vss sky130_fd_pr__nfet_01v8 w=1.7 l=4 ad=0.493 as=0.493 pd=3.98 ps=3.98

* source lines: a 2.5/8 pfet diode at a quarter of a 10/8 source's current, its drain d lifted above
* bsrc by an nfet follower, so that its feed keeps several hundred mV and bsrc follows vdd. The cap at
* d sets the loop's margin (68 to 75 degrees near 1 MHz). The follower sits in its own p-well with
* its body on bsrc, because a body at vss cuts its gain to about 0.8 and bsrc follows vdd less at 1 MHz

* position 1: 13 uA sources
xm20 d1 bsrc1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 3.5 uA from the reference, degenerated, cut by en
xm21 f1 iref sf1 vss sky130_fd_pr__nfet_01v8 w=28 l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xr21 sf1 vss vss sky130_fd_pr__res_high_po w=0.35 l=77
xs21 d1 en f1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* follower and its 1.5 uA sink, which waits for the tail line, so the sources come up after the tails
xm22 vdd d1 bsrc1 bsrc1 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm23 bsrc1 btailp1 vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=4 ad=3.712 as=3.712 pd=26.18 ps=26.18
* start-up pull-down, gated by the tail line and off once d sits a follower's vgs above bsrc
xm24 k1 d1 bsrc1 bsrc1 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm25 k1 btailp1 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc2 d1 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* en low holds bsrc and d at vdd
xm26 bsrc1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm27 d1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* position 2: 10 uA sources, devices in the same roles as position 1
xm30 d2 bsrc2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=8 ad=0.725 as=0.725 pd=5.58 ps=5.58
* 2.75 uA from the reference
xm31 f2 iref sf2 vss sky130_fd_pr__nfet_01v8 w=22 l=2 ad=6.38 as=6.38 pd=44.58 ps=44.58
xr31 sf2 vss vss sky130_fd_pr__res_high_po w=0.35 l=98
xs31 d2 en f2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm32 vdd d2 bsrc2 bsrc2 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm33 bsrc2 btailn2 vss vss sky130_fd_pr__nfet_01v8 w=10.4 l=4 ad=3.016 as=3.016 pd=21.38 ps=21.38
xm34 k2 d2 bsrc2 bsrc2 sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm35 k2 btailn2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xc3 d2 vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xm36 bsrc2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm37 d2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
