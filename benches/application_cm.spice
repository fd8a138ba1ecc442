* the current-mode filter's surroundings: a mixer's cascoded output, a current-input stage, digital
* pins through 1 kohm

.param code=6 fine=0 csource=0.5p

.include supplies.spice

.include trim_pins.spice

* mixer output: a deck's current source from vcm drives node drive, and vdrive reads it. The source's
* resistance returns to vcm too, so that it carries no dc current
vdrive drive iin 0
rsource iin vcm 1meg
csource iin vcm {csource}

* next stage's current input, read through vload
vload iout load 0
rload load vcm 1k
