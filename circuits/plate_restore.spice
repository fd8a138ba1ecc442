* bottom-plate restore of the trim banks

.subckt plate_restore restore vcm btail vdd vss

* replica of an open bank plate, on vcm so that it sees every start-up and never the signal
* its top charges through 1 Mohm (2.8 us with the replica), which holds the loop for several us
* after vcm stops, so that the plates are let go after the filter's own enable excursion
xrd vcm rtop vss sky130_fd_pr__res_high_po w=0.35 l=1075
xcr0 rtop rp sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xcr1 rtop rp sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xcr2 rtop rp sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xcr3 rtop rp sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xcr4 rtop rp sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xcr5 rtop rp sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xcr6 rtop rp sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
xcr7 rtop rp sky130_fd_pr__cap_mim_m3_1 w=13.12 l=13.12
cwr rp vss 50f

* replica leak, a thirty-second of a bank leak for each unit, so that the bank plates sit near 1 mV
* while rp regulates. It is a stack of the msb leak's own 0.25 um gate: a single long gate has a
* lower threshold, and in weak inversion that took most of the ratio away
xlr0 rp restore s1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlr1 s1 restore s2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlr2 s2 restore s3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlr3 s3 restore s4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlr4 s4 restore s5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlr5 s5 restore s6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlr6 s6 restore s7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlr7 s7 restore vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.12 as=0.12 pd=1.42 ps=1.42

* a few mV of kick-down on rp as restore falls, so that the loop lets go at once rather than
* leaving restore in weak inversion for a long time
xcf restore rp sky130_fd_pr__cap_mim_m3_1 w=1.5 l=1.5

* tail, about 1 uA from u1's xp tail line (a 40/4 diode at 4.7 uA), nearly off with en
xm7 pb btail vss vss sky130_fd_pr__nfet_01v8 w=8.5 l=4 ad=2.47 as=2.47 pd=17.58 ps=17.58
xm6 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5 tail pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pfet pair, rp side twice as wide: restore rises once rp is 33 to 45 mV above vss over the
* corners, which leaves room for the pair's offset with rp at vss
xm1a o1 rp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1b o1 rp tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 d2 vss tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 o1 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage: with one stage the pull-down's load left restore near 0.3 V for over 100 us,
* where the bank leaks still load the nodes
xm8 restore o1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 restore pb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds restore low while en is low
xr restore vss vss sky130_fd_pr__res_high_po w=0.35 l=2150

.ends plate_restore
