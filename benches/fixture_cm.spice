* current-mode filter in its application circuit

.include application_cm.spice

xdut iin iout vcm iref en trim3 trim2 trim1 trim0 trimf vdd 0 bluebiquad_cm
