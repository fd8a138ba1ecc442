* band-pass filter in its application circuit

.include application_bp.spice

xdut inp out vcm iref en trim3 trim2 trim1 trim0 trimf vdd 0 bluebiquad_bp
