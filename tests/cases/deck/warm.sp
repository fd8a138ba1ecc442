* divider with a temperature coefficient and a level
.include parts/load.spice

.param level=0.5

vs in 0 {vdd*level}
rs in out 1k tc1=0.01
xl out 0 load

.control
op
print v(out)
.endc
