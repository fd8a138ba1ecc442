# bluebiquad

bluebiquad is one channel of a trimmable second-order low-pass baseband filter for the I and Q paths of
a low-IF receiver, placed between the mixer and the ADC, in SKY130 at 1.8 V. Two dual-X second-generation
current conveyors (DXCCII) form two lossy integrators, each with a 20 kOhm res_high_po resistor and a MIM
capacitor, so that

    Vout/Vin = -G^2 / (sC + G)^2,   f0 = G / (2 pi C),   Q = 0.5

A 4-bit binary bank in each capacitor trims f0 to 1.00 MHz. f0 is the frequency where the phase has moved
90 degrees from its DC value of 180 degrees.

The conveyor is drawn, DRC and LVS clean, and every row below simulates it extracted in both of its
positions. Bias, the trim banks and the plate restore are transistors at schematic level with junction
areas, and every net between blocks carries an estimated route load until the channel is drawn. The
datasheet is doc/datasheet.md. The filter has no logic (the trim code and enable are pins), so there is
no logic bench and no digital flow.

## Block diagram

```
 mixer model          dxccii xu1                         dxccii xu2
 --1 kOhm-- inp --> y          zp --> n1 ------------> y          zn --> out --> ADC (2 pF)
                    xp - R4 - vcm     |                 xn - R5 - vcm     |
                    xn - Rd1 - vcm    R2 || C2(trim)    xp - Rd2 - vcm    R3 || C3(trim)
                    zn - vcm          to vcm / vss      zp - vcm          to vcm / vss

 iref --> bias --> bsrc, btailp, btailn, bcas to each conveyor   trim3..trim0 --> both banks   en --> bias
 vcm --> plate_restore --> restore --> both banks
```

The first stage uses the xp follower and its zp copy, the second the inverting xn follower and its zn
copy. Each unused X terminal drives a dummy 20 kOhm resistor to vcm, so no follower runs open.

| block | file | contents |
|---|---|---|
| dxccii | circuits/dxccii.spice, layout/dxccii.py | xp follower (nfet pair, nfet common-source driver under a pfet current source), xn follower (differential difference pairs with cascoded tails, same output stage), zp and zn copies; each follower senses its X through its own port (xps, xns), joined to X in bluebiquad |
| bias | circuits/bias.spice | an always-on reference diode, a pfet master with a copy into a diode for each tail and cascode line, and level-shifted pfet diodes for the source lines; with en low every line keeps a trickle of about 1/800 of its current and the source lines are held at vdd |
| trim_bank | circuits/trim_bank.spice | 15 unit cap_mim_m3_1 in binary groups, bottom plates switched to vss by nfets, and a leak nfet on each plate gated by restore |
| plate_restore | circuits/plate_restore.spice | a replica of an open bank plate on vcm and a two-stage comparator that raises restore while the replica sits more than 33 to 45 mV above vss |
| bluebiquad | circuits/bluebiquad.spice | two conveyors, bias, the plate restore, six 20 kOhm resistors, fixed MIM capacitors, two banks and estimated route loads |

## Results

Every row is simulated in the filter's application circuit at four corners: tt (1.80 V, 27 C), ss_cold
(ss, 1.71 V, -20 C, high R and C), ss_hot (ss, 1.71 V, 85 C, high R and C) and ff_cold (ff, 1.89 V,
-20 C, low R and C). In the extracted run the drawn conveyor, extracted with its capacitance, stands as
u1 and as u2 in every bench, while bias, the banks and the plate restore are schematics. The fixed
capacitors are sized for the extracted conveyor. The table has no schematic column, since `make
schematic` was not run on the commit of the extracted run below. The rows beyond the specification
(noise_target, stability_target, gain_margin_target, thd_target, the blocker, swing, psrr, supply,
enable and code_kick rows, and the stretch rows that print drift, sources and the sampler) are the
project's own receiver margins.

<!-- results: made by doc/results.py, do not edit by hand -->
Extracted: `signoff run signoff/bluebiquad.toml` on commit 7e5f5dc.
Each cell gives the worst value over the corners run, with its corner, and the status is that of
the extracted run.

| row | limit | unit | extracted | status |
|---|---|---|---|---|
| f0_trimmed | 0.96 to 1.04 | MHz | 0.9761 (ss_cold) | met |
| f0_trimmed_2pct | 0.98 to 1.02 | MHz | 0.9761 (ss_cold) | missed at ss_cold (stretch) |
| dc_gain | -0.5 to 0.5 | dB | -0.1081 (ss_hot) | met |
| atten_10mhz | at least 35 | dB | 38.82 (ff_cold) | met |
| thd | at most 1 | % | 0.3326 (ff_cold) | met |
| thd_0p3 | at most 0.3 | % | 0.3326 (ff_cold) | missed at ff_cold (stretch) |
| thd_mismatch | at most 1 | % | 0.6409 (ss_cold) | met |
| noise | at most 150 | uVrms | 131.3 (ss_hot) | met |
| offset | -25 to 25 | mV | -12.82 to 15.03 | met |
| supply_current | at most 450 | uA | 170.6 (tt) | met |
| main_typical | -0.5 to 0.5 | dB | -0.2284 (tt) | met |
| main | -0.5 to 0.5 | dB | -0.3084 (ss_cold) | met |
| stability | at least 60 | deg | 63.17 (ss_cold) | met |
| model_f0 | -3 to 3 | % | 0.5451 (ff_cold) | met |
| bank_step | at most 2 | % | 3.038 (ss_cold) | missed at tt, ss_cold, ss_hot, ff_cold |
| code_change_settled | -1 to 1 | mV | 0.3074 (ff_cold) | met |
| x_node_cap | at most 150 | fF | 95.46 (ss_hot) | met |
| dda_linearity | at most 1 | mV | 0.1968 (ff_cold) | met |
| enable_time | at most 5 | us | 3.305 (ss_cold) | met |
| gain_margin | at least 10 | dB | 11.87 (ss_cold) | met |

The extracted run at each corner:

| row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f0_trimmed (MHz) | 0.9929 | 0.9761 | 0.9997 | 0.9975 |
| f0_trimmed_2pct (MHz) | 0.9929 | 0.9761 | 0.9997 | 0.9975 |
| dc_gain (dB) | -0.1059 | -0.0977 | -0.1081 | -0.108 |
| atten_10mhz (dB) | 39.65 | 39.62 | 40.33 | 38.82 |
| thd (%) | 0.2664 | 0.2629 | 0.2294 | 0.3326 |
| thd_0p3 (%) | 0.2664 | 0.2629 | 0.2294 | 0.3326 |
| thd_mismatch (%) | 0.5329 | 0.6409 | 0.4158 | 0.6289 |
| noise (uVrms) | 114.2 |  | 131.3 |  |
| offset (mV) | -12.82 to 15.03 |  |  |  |
| supply_current (uA) | 170.6 |  |  |  |
| main_typical (dB) | -0.2284 |  |  |  |
| main (dB) | -0.2284 | -0.3084 | -0.2525 | -0.2161 |
| stability (deg) | 67.64 | 63.17 | 69.97 | 66.56 |
| model_f0 (%) | 0.4412 | 0.4079 | 0.3789 | 0.5451 |
| bank_step (%) | 2.858 | 3.038 | 2.921 | 2.805 |
| code_change_settled (mV) | 0.287 | 0.2703 | 0.2881 | 0.3074 |
| x_node_cap (fF) | 92.7 | 95.24 | 95.46 | 90.53 |
| dda_linearity (mV) | 0.1786 | 0.05192 | 0.09349 | 0.1968 |
| enable_time (us) | 2.935 | 3.305 | 3.286 | 2.642 |
| gain_margin (dB) | 14.32 | 11.87 | 14.63 | 14.32 |

Phase and gain margin of each follower loop, broken at its sense port (degrees / dB):

| loop | view | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| u1.xp | extracted | 67.6 / 14.3 | 63.2 / 11.9 | 70.0 / 14.6 | 66.6 / 14.3 |
| u1.xn | extracted | 70.4 / 19.8 | 70.4 / 18.6 | 71.8 / 20.0 | 67.8 / 20.4 |
| u2.xp | extracted | 68.1 / 14.4 | 63.7 / 12.0 | 70.3 / 14.7 | 67.1 / 14.4 |
| u2.xn | extracted | 70.5 / 19.8 | 70.5 / 18.6 | 71.9 / 20.0 | 67.9 / 20.3 |

Trim at each corner, from the trim and model benches of the extracted run:

| corner | f0 code 0 (MHz) | f0 code 8 (MHz) | f0 code 15 (MHz) | code chosen (model's) | trimmed f0 (MHz) | model error at 0 / 8 / 15 (%) | model f0 code 8, ideal followers (MHz) | half step (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.3365 | 0.9142 | 0.7165 | 6 (6) | 0.9929 | +0.44 / +0.22 / +0.17 | 1.0298 | 2.86 |
| ss_cold | 1.1586 | 0.7722 | 0.5979 | 3 (3) | 0.9761 | +0.41 / +0.24 / +0.21 | 0.8417 | 3.04 |
| ss_hot | 1.0597 | 0.7143 | 0.5560 | 1 (1) | 0.9997 | +0.38 / +0.20 / +0.18 | 0.7978 | 2.92 |
| ff_cold | 1.6995 | 1.1856 | 0.9381 | 13 (13) | 0.9975 | +0.55 / +0.26 / +0.17 | 1.3616 | 2.81 |

Resistor scale, against the corner's own, that each code covers in the model's production search:

| code | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0 | 1.362 to 1.407 | 1.147 to 1.186 | 1.040 to 1.075 | 1.806 to 1.863 |
| 1 | 1.278 to 1.360 | 1.072 to 1.145 | 0.972 to 1.038 | 1.696 to 1.803 |
| 2 | 1.202 to 1.275 | 1.008 to 1.070 | 0.913 to 0.970 | 1.599 to 1.694 |
| 3 | 1.134 to 1.200 | 0.951 to 1.006 | 0.862 to 0.912 | 1.513 to 1.597 |
| 4 | 1.075 to 1.132 | 0.898 to 0.949 | 0.814 to 0.860 | 1.436 to 1.510 |
| 5 | 1.020 to 1.073 | 0.852 to 0.896 | 0.772 to 0.813 | 1.366 to 1.434 |
| 6 | 0.973 to 1.019 | 0.811 to 0.850 | 0.735 to 0.771 | 1.304 to 1.364 |
| 7 | 0.927 to 0.971 | 0.773 to 0.809 | 0.701 to 0.734 | 1.244 to 1.301 |
| 8 | 0.888 to 0.925 | 0.738 to 0.772 | 0.670 to 0.700 | 1.191 to 1.242 |
| 9 | 0.851 to 0.886 | 0.707 to 0.737 | 0.641 to 0.668 | 1.143 to 1.189 |
| 10 | 0.817 to 0.849 | 0.678 to 0.705 | 0.615 to 0.640 | 1.098 to 1.141 |
| 11 | 0.785 to 0.815 | 0.651 to 0.676 | 0.590 to 0.613 | 1.057 to 1.096 |
| 12 | 0.755 to 0.784 | 0.626 to 0.650 | 0.568 to 0.589 | 1.019 to 1.055 |
| 13 | 0.729 to 0.754 | 0.604 to 0.625 | 0.548 to 0.567 | 0.983 to 1.017 |
| 14 | 0.703 to 0.727 | 0.582 to 0.603 | 0.528 to 0.547 | 0.949 to 0.981 |
| 15 | 0.691 to 0.702 | 0.572 to 0.581 | 0.518 to 0.527 | 0.933 to 0.948 |

Enable and code changes, from the enable and code_change benches of the extracted run:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| excursion above, after en rises (mV) | 767.7 | 724.2 | 713.9 | 814.9 |
| excursion below, after en rises (mV) | -186.2 | -203.4 | -212.7 | -157 |
| time to within 1 mV, after en rises (us) | 2.935 | 3.305 | 3.286 | 2.642 |
| floating msb plate before the first change (mV) | 884.6 | 842.9 | 842.4 | 926.2 |
| kick of the first code change after power-up (mV) | -306.4 | -303.2 | -302 | -308.3 |
| time to within 1 mV after it (us) | 1.219 | 1.479 | 1.563 | 0.9236 |
| kick of a later change (mV) | 0.287 | 0.2703 | 0.2881 | 0.3074 |
<!-- end of results -->

The trim table gives the code that the production search chose at each corner and the untrimmed f0
at codes 0, 8 and 15; the design review's bank check asks for more than 1.04 MHz at code 0 at ss_hot
and less than 0.96 MHz at code 15 at ff_cold. Runs at the crossings of the corners (`make crossings`,
on an earlier commit) are recorded in doc/design_review.rst, with the commit that they ran on.

The enable bench starts the filter from en low with no signal and reads the output against its settled
value; the code_change bench changes the code after a supply ramp. Their figures are in the last table
above.

## Layout

![dxccii layout](doc/dxccii_layout.png)

layout/dxccii.py draws the conveyor with klayout.db into build/gds/dxccii.gds (114.6 by 138.6 um,
15,890 um2), and layout/png.py renders the picture above. From the top the rows are the res_high_po
resistors beside the pfet load mirrors, the pfet sources of the four output stages, the nfet output
devices, and the inverting follower's group of three rows. Each output device is interdigitated with
its Z copy and each mirror's halves with each other. The input pairs sit in isolated p-wells of one
deep n-well, separated by n-well: the xp pair in one well as a common-centroid group, and the
inverting follower's two pairs in four wells ordered A B B A, each tied to its own tail. The rows
above and below the pairs hold that follower's cascodes and tails, placed so that every device of
the group shares one centroid, with the xp follower's tail at the ends of the same rows. Every row
ends in dummies and every group sits in a tap guard ring. The two compensation capacitors lie over
the bottom row of tails and cascodes, with their bottom plates tied to the vss rail. Nets between
rows run on met2 tracks in the channels between them, with an empty track either side of each X
node, and on met3 spines along the left edge. X, Z and the sense ports are labelled on the left
edge, where the filter's resistors and banks go, y, vcm and the bias lines on the top edge, and vdd
and vss on rails along the top and bottom. signoff/dxccii.toml judges the drawn cell by itself: DRC
with zero errors, LVS against circuits/dxccii.spice, and the loop-break stability bench on the
extracted cell in the filter's loads.

## Ports

SPICE order: `bluebiquad inp out vcm iref en trim3 trim2 trim1 trim0 vdd vss`.

| port | direction | function |
|---|---|---|
| inp | input | filter input, centred on vcm, 100 mV peak |
| out | output | high impedance (R3 with C3), drives the ADC sampling capacitance |
| vcm | input | mid-rail reference from a low-impedance source; the resistor currents return into it |
| iref | input | 10 uA sunk into an nfet diode that stays on while en is low |
| en | input | high enables; low leaves every bias line at a trickle of about 1/800 of its current, so the output stays near vcm, and draws under 1 uA |
| trim3..trim0 | input | code 0 to 15 for both banks; a higher code adds capacitance and lowers f0 |
| vdd, vss | supply | 1.71 to 1.89 V, and ground |

## Benches

| bench | file | prints |
|---|---|---|
| ac | benches/ac.sp | dc_gain_db at code 6 |
| trim | benches/trim.sp, benches/run.py trim | f0_mhz and atten_10m_db at the code of the production search, with the f0 of all 16 codes in its log |
| thd | benches/thd.sp, benches/run.py thd | thd_pct, 100 kHz at 100 mV peak, at the code nearest 1 MHz found in the same run |
| noise | benches/noise.sp, benches/run.py noise | vout_uvrms by .noise from 10 kHz to 2 MHz at the same kind of code, with the largest contributors |
| filter | benches/filter.sp, benches/run.py filter | gain_db of a 50 mV 100 kHz tone with a 50 mV 10 MHz blocker, en rising from low |
| blocker | benches/blocker.sp, benches/run.py blocker | blocker_gain_db of a 10 mV 100 kHz tone beside a 90 mV 10 MHz blocker, and blocker_150_loss_db, what a 50 mV tone loses beside a 150 mV blocker against the tone alone, en high from the start |
| swing | benches/thd.sp, benches/run.py swing | thd_150_pct and thd_200_pct, 100 kHz at 150 and 200 mV peak |
| psrr | benches/psrr.sp, benches/run.py psrr | psrr_db, out against vcm over ripple on the filter's vdd alone, at 100 kHz and 1 MHz |
| model | benches/conveyor.sp, benches/passives.sp, benches/trim.sp, benches/model.py, model/ | the block benches' parameters, the model's f0 at every code, its search and coverage, f0_error_pct against the transistors at codes 0, 8 and 15, ideal_followers_f0_mhz and half_step_pct |
| code_change | benches/code_change.sp | code_kick_mv and code_settle_us of the first code change after a supply ramp, and settled_kick_mv of a later one |
| offset | benches/offset.sp | vout_mv after enable, 30 fixed-seed samples |
| supply | benches/supply.sp | idd_ua after enable, and idd_off_ua, the largest of eleven 1 us averages of the supply current from 10 to 21 us after en falls |
| stability | benches/stability.sp, benches/margin.py | pm_deg and gm_db of each of the four follower loops, broken at its sense port by voltage and current injection (Tian's method) |
| enable | benches/enable.sp | enable_high_mv and enable_low_mv, the output's excursion from its settled value after the first rise of en, and enable_settle_us, the time until it stays within 1 mV |
| cell | benches/cell.sp, benches/linearity.py | X-node capacitance, follower bandwidths, stage gains, inverting-follower linearity and tail headroom |
| drift | benches/trim.sp, benches/drift.sp, benches/run.py drift | drift_f0_mhz at -20, 27 and 85 C and at 1.71 and 1.89 V with the code that the production search finds at 27 C and 1.80 V, and drift_pct, the largest distance from 1 MHz |
| sources | benches/sources.sp, benches/run.py sources | vcm_100_pct, vcm_1k_pct, iref_8_pct and iref_12_pct, the f0 shift with vcm through 100 Ohm or 1 kOhm and with iref at 8 or 12 uA |
| sampling | benches/sampling.sp, benches/run.py sampling | with a 2 pF sampler reset to vcm at 16 MS/s in place of the ADC load, at tt: sampled_tone_error_db at 100 kHz and sampled_f0_shift_pct from the phase of six tones from 0.7 to 1.7 MHz, both against the plain load, and sampled_dc_gain_db from a 50 mV input step |

Every bench sits in the filter's application circuit (benches/fixture.spice): the mixer model behind
1 kOhm, the 2 pF ADC load, vcm behind 10 Ohm, iref from a pfet mirror and digital pins through 1 kOhm.
The benches that need a code (trim, thd, noise, filter, blocker, swing, psrr, drift, sources, sampling) are plain decks with `.param code`, and
benches/run.py picks the code and runs them through benches/deck.py. The measurement code (Fourier sums,
f0, loop gain and margins, noise, trim search, block parameters) only reads results. It is in measure/
with its tests in tests/.

## Model

model/bluebiquad.sv is a real-number model of the filter, run by Verilator. Each stage is its
conveyor's current into the parallel R and C of its node:

    I_z = beta alpha(s) V_y / (rx + Z_L(s)),   alpha(s) = alpha0 / (1 + s / 2 pi f_p),   Z_L = R || C_x
    V_node = I_z / (1/R + g_z + s (C(k) + C_z + C_y)),   C(k) = C0 + k (C15 - C0) / 15

alpha0, f_p, rx, beta, C_x, g_z, C_z and C_y of each conveyor come from benches/conveyor.sp, in that
position's loads, and R, C0 and C15 of each node from benches/passives.sp, both at the corner of the run.
The bank's binary weights come from the unit that its whole span measures, so a bank wired out of order
moves the transistors away from the model. f0 is found where the phase has moved 90 degrees from DC. The
model also runs the production search, over every resistor scaled from the point where code 15 lands
on 1 MHz to the point where code 0 does, and prints the code range that each code covers and the
largest error on the way (half_step_pct). With the followers made ideal (unit gain, no pole, no rx) it
reads f0 several percent above the transistors, which the trim table above shows (ideal_followers_f0_mhz).

## Use

The project needs `signoff`, the sign-off command installed on the design machines, and ngspice with
the SKY130 kit under PDK_ROOT. The conveyor's layout needs $PYTHON_EXE, a Python with the klayout module.
Only a run whose last line reads SIGNOFF PASS is signed off. signoff/dxccii.toml, the drawn conveyor
alone, ends in SIGNOFF PASS, and signoff/bluebiquad.toml ends in SIGNOFF OPEN because of the open
items below.

On a fresh machine these two commands do all the set-up. The first runs the filter at typical, the
second runs the tests:

    make typical
    make test

`make signoff` runs every check of both configurations at every corner, as CI does. `make datasheet`
then remakes the plots and the tables of results in this file and in doc/datasheet.md from that run
(RUN_COMMIT names the commit it was made from), and `make schematic` runs the benches with the conveyor
from its schematic for the table's schematic column. `make crossings`,
`make thd-mismatch` and `make cell-corners` are runs kept out of CI, and their results are recorded in
doc/design_review.rst. `make gds` builds the layout alone.

## Open items

signoff/pending lists what is not met, with reasons, and the parts of the plan that are not built yet
(the fine trim bit, the current-mode and band-pass variants, and the drawing of every block and of the
whole channel). bank_step is measured by the model and missed at every corner: with one shared 4-bit
linear code the half step near code 0 stays above 2%, which three recorded attempts in
doc/design_review.rst confirm. The supply rejection row is missed too; its attempts are in
doc/failures.rst. doc/failures.rst records
the failures met on the way and doc/design_review.rst the review findings with their status.
