* ac response at one code with more capacitance across the source than the application's 0.5 pF
.include ../circuits/bluebiquad.spice
.include ../circuits/bluebiquad_cm.spice
.include fixture_cm.spice

.param code=6
.param csource=2p

isig vcm drive dc 0 ac 1
ven en0 0 {vdd}

.control
set wr_singlescale
set wr_vecnames
ac dec 100 10k 30meg
wrdata source_cm.txt i(vload) i(vdrive)
.endc
