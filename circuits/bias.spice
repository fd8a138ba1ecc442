* bias network with enable

.subckt bias iref en bsrc1 btailp1 btailn1 bcas1 bsrc2 btailp2 btailn2 bcas2 vdd vss

xm1 iref iref sref vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs1 sref en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

xm2 mn iref vss vss sky130_fd_pr__nfet_01v8 w=6 l=16 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2 pg en mn vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3 pg pg vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm5 btailp1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm5b btailn1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7 btailp2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm7b btailn2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm12 bcas1 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm13 bcas2 pg vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* source lines: pfet diodes at half the conveyor sources' width, fed from the tail lines
xm4 s4 btailp1 vss vss sky130_fd_pr__nfet_01v8 w=60 l=4 ad=17.4 as=17.4 pd=120.58 ps=120.58
xs4 bsrc1 en s4 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm8 bsrc1 bsrc1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
xm6 s6 btailn2 vss vss sky130_fd_pr__nfet_01v8 w=35 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs6 bsrc2 en s6 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm10 bsrc2 bsrc2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58

xm9 btailp1 btailp1 s9 vss sky130_fd_pr__nfet_01v8 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
xs9 s9 en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm9b btailn1 btailn1 s9b vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs9b s9b en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm11 btailp2 btailp2 s11 vss sky130_fd_pr__nfet_01v8 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
xs11 s11 en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm11b btailn2 btailn2 s11b vss sky130_fd_pr__nfet_01v8 w=28 l=4 ad=8.12 as=8.12 pd=56.58 ps=56.58
xs11b s11b en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm14 bcas1 bcas1 s14 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs14 s14 en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm15 bcas2 bcas2 s15 vss sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs15 s15 en vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

xr1 vdd bsrc1 vss sky130_fd_pr__res_high_po w=0.35 l=2150
xr2 btailp1 vss vss sky130_fd_pr__res_high_po w=0.35 l=2150
xr2b btailn1 vss vss sky130_fd_pr__res_high_po w=0.35 l=2150
xr3 vdd bsrc2 vss sky130_fd_pr__res_high_po w=0.35 l=2150
xr4 btailp2 vss vss sky130_fd_pr__res_high_po w=0.35 l=2150
xr4b btailn2 vss vss sky130_fd_pr__res_high_po w=0.35 l=2150
xr5 bcas1 vss vss sky130_fd_pr__res_high_po w=0.35 l=2150
xr6 bcas2 vss vss sky130_fd_pr__res_high_po w=0.35 l=2150

.ends bias
