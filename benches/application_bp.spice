* the band-pass channel's surroundings, the same receiver as the low-pass channel's: mixer model
* behind 1 kohm, 2 pF adc load, digital pins through 1 kohm and trimf low

.include application.spice
