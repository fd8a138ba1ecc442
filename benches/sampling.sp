* sampling adc at 16 MS/s on out: 2 pF that samples out and is reset to vcm every cycle
.include ../circuits/bluebiquad.spice
.include fixture.spice

.param code=6
.param sampler=0

* input: -25 mV, +25 mV from 3 us, then from 6 us a 50 mV tone at 100 kHz and six 8 mV tones from 0.7 to 1.7 MHz
vstep src in1 dc 0 pwl(0 -25m 3u -25m 3.001u 25m 6u 25m 6.001u 0)
vtone in1 in2 dc 0 sin(0 50m 100k 6u)
vtone1 in2 in3 dc 0 sin(0 8m 700k 6u)
vtone2 in3 in4 dc 0 sin(0 8m 900k 6u)
vtone3 in4 in5 dc 0 sin(0 8m 1.1meg 6u)
vtone4 in5 in6 dc 0 sin(0 8m 1.3meg 6u)
vtone5 in6 in7 dc 0 sin(0 8m 1.5meg 6u)
vtone6 in7 vcm dc 0 sin(0 8m 1.7meg 6u)
ven en0 0 {vdd}

* clocks through 1 kohm, 1 ns edges: sample from 1 ns, reset from 32.25 ns, 28 ns high, 1.25 ns apart
* with sampler=0 both switches stay open
vsample c1d 0 pulse(0 {vdd*sampler} 1n 1n 1n 28n 62.5n)
vsampleb c1bd 0 pulse({vdd} {vdd*(1-sampler)} 1n 1n 1n 28n 62.5n)
vreset c2d 0 pulse(0 {vdd*sampler} 32.25n 1n 1n 28n 62.5n)
vresetb c2bd 0 pulse({vdd} {vdd*(1-sampler)} 32.25n 1n 1n 28n 62.5n)
rc1 c1d c1 1k
rc1b c1bd c1b 1k
rc2 c2d c2 1k
rc2b c2bd c2b 1k

* transmission gates of about 820 ohm at vcm (tt), so 2 pF settles in 23 time constants of a 28 ns phase
xsn out c1 top 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp out c1b top vddb sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrn vcm c2 top 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrp vcm c2b top vddb sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* the adc's capacitor is ideal, as the fixture's load is
csample top 0 2p

.control
set wr_singlescale
set wr_vecnames

* plain 2 pF load of the fixture, switches open
tran 0.5n 19u 0 2n
wrdata plain.txt v(src)-v(vcm) v(out)-v(vcm) v(top)-v(vcm)

* the sampler takes the place of the fixture's load
alterparam sampler=1
reset
alter cadc 0
tran 0.5n 19u 0 2n
wrdata sampled.txt v(src)-v(vcm) v(out)-v(vcm) v(top)-v(vcm)
.endc
