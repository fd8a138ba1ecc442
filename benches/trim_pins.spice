* trim pins of a filter, driven through 1 kohm from the code and fine parameters

* trim code
vt3 t3d 0 {vdd*floor(code/8)}
vt2 t2d 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1d 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0d 0 {vdd*(code-2*floor(code/2))}
rt3 t3d trim3 1k
rt2 t2d trim2 1k
rt1 t1d trim1 1k
rt0 t0d trim0 1k

* fine bit, low for the 4-bit code
vtf tfd 0 {vdd*fine}
rtf tfd trimf 1k
