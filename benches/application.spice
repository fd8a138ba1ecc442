* the filter's surroundings: mixer model behind 1 kohm, adc load, digital pins through 1 kohm

.param code=6 fine=0

.include supplies.spice

.include trim_pins.spice

rin src inp 1k
cadc out 0 2p
