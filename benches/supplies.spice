* supplies, vcm and reference current shared by the benches

vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vcm0 vcm0 0 {vdd/2}
rcm vcm0 vcm 10

* 10 uA reference through a pfet mirror, so that iref never rises above vdd
iref0 pref 0 10u
xpm1 pref pref vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpm2 iref pref vddb vddb sky130_fd_pr__pfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
ren en0 en 1k
