* binary-weighted mim bank of four unit bits and a half-unit fine bit

.subckt trim_bank top b3 b2 b1 b0 bf restore vss

* unit 0.35 pF, one instance each so that every unit draws its own mismatch
* switch widths scale with the bit, about 190 ohm for the msb at tt (zero near 300 MHz)

* bit 3
xc3_0 top p3 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xc3_1 top p3 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xc3_2 top p3 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xc3_3 top p3 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xc3_4 top p3 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xc3_5 top p3 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xc3_6 top p3 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xc3_7 top p3 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xs3 p3 b3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bit 2
xc2_0 top p2 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xc2_1 top p2 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xc2_2 top p2 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xc2_3 top p2 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xs2 p2 b2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bit 1
xc1_0 top p1 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xc1_1 top p1 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xs1 p1 b1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 0
xc0_0 top p0 sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xs0 p0 b0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* fine bit: half the unit's area, with the model taking its own measured weight. The switch is
* the narrowest device
xcf top pf sky130_fd_pr__cap_mim_m3_1 w=9.28 l=9.28
xsf pf bf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* estimated bottom-plate and switch wiring, about 6 fF a unit
* with a switch open this is what the bank adds, in series with the unit
cwp3 p3 vss 50f
cwp2 p2 vss 26f
cwp1 p1 vss 14f
cwp0 p0 vss 8f
cwpf pf vss 5f

* plate leaks to vss, on only while plate_restore holds restore high, so that an open plate stays
* at vss under its charge while vcm rises. A fixed leak fast enough for that costs about 2% of G
* in band. Each bit has the same rc, at 0.84 of w/l a unit (32 times the replica's), on gates
* short enough that an open bank gains only about 3 fF and restore's fall leaves 0.3 to 1.2 mV
* on the plates
xl3 p3 restore vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
xl2 p2 restore vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xl1 p1 restore vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xl0 p0 restore vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlf pf restore vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends trim_bank
