# bluebiquad

bluebiquad is a set of trimmable second-order channel filters for the I and Q baseband paths of a
low-IF receiver, placed between the mixer and the ADC, in SKY130 at 1.8 V. Each is built from two
dual-X second-generation current conveyors (DXCCII), 20 kOhm res_high_po resistors and MIM
capacitors with binary trim banks, and each is one channel. The low-pass filter is the product of the
specification, and the current-mode low-pass and the band-pass filters reuse its leaf cells for a
second channel.

| filter | top cell | transfer function | pins (SPICE order) |
|---|---|---|---|
| low-pass | `bluebiquad` | Vout/Vin = -G^2 / ((sC2 + G)(sC3 + G)) | inp out vcm iref en trim3 trim2 trim1 trim0 trimf vdd vss |
| current-mode low-pass | `bluebiquad_cm` | Iout/Iin = G^2 / ((sC1 + G)(sC2 + G)) | iin iout vcm iref en trim3 trim2 trim1 trim0 trimf vdd vss |
| band-pass | `bluebiquad_bp` | Vout/Vin = -Y5 / (sC3 + G), Y5 = sC5 / (1 + s Rs C5) | inp out vcm iref en trim3 trim2 trim1 trim0 trimf vdd vss |

<!-- results filters: made by doc/results.py, do not edit by hand -->
<!-- end of results filters -->

G is 1 / 20 kOhm and every C is a node capacitor of about 8 pF with its bank. f0 = G / (2 pi C) with
Q = 0.5 in the low-pass filters, and it is the frequency where the phase has moved 90 degrees from its
DC value. The band-pass's centre is where its phase has moved 90 degrees from its low-frequency value.
The banks (trim3..trim0 and a half-unit fine bit, trimf) trim f0 or the centre to 1.00 MHz.

The conveyor is drawn, DRC and LVS clean, and every row below simulates it extracted in both of its
positions. Bias, the trim banks and the plate restore are transistors at schematic level with junction
areas, and every net between blocks carries an estimated route load until the channel is drawn. The
datasheet is doc/datasheet.md. The filters have no logic (the trim code and enable are pins), so there
is no logic bench and no digital flow.

## Block diagram

```
 mixer model          dxccii xu1                         dxccii xu2
 --1 kOhm-- inp --> y          zp --> n1 ------------> y          zn --> out --> ADC (2 pF)
                    xp - R4 - vcm     |                 xn - R5 - vcm     |
                    xn - Rd1 - vcm    R2 || C2(trim)    xp - Rd2 - vcm    R3 || C3(trim)
                    zn - vcm          to vcm / vss      zp - vcm          to vcm / vss

 iref --> bias --> bsrc, btailp, btailn, bcas to each conveyor   trim3..trim0, trimf --> both banks   en --> bias
 vcm --> plate_restore --> restore --> both banks
```

In the low-pass filter the first stage uses the xp follower and its zp copy, the second the inverting
xn follower and its zn copy. Each unused X terminal drives a dummy 20 kOhm resistor to vcm, so no
follower runs open. The two variants:

```
 current-mode      dxccii xu1                          dxccii xu2
 mixer --> iin --> y          zp --> n1 ------------> y          zp --> iout --> current input (1 kOhm)
           |        xp - R4 - vcm     |                xp - R5 - vcm
  R1 || C1(trim)    xn - Rd1 - vcm    R2 || C2(trim)   xn - Rd2 - vcm,  zn - vcm
  to vcm / vss      zn - vcm          to vcm / vss

 band-pass         dxccii xu1                          dxccii xu2
 --1 kOhm-- inp --> y          zp --> n1 ------------> y          zn --> out --> ADC (2 pF)
                    xp - R4 - vcm     |                xn - Rs - C5(trim, two banks) - vss
                    xn - Rd1 - vcm    R2 - vcm         xp - Rd2 - vcm     R3 || C3(trim)
                    zn - vcm                           zp - vcm           to vcm / vss
```

The current-mode filter takes its input current into R1 with C1, which stand where the low-pass
filter's R3 and C3 stand, and gives its output as u2's zp copy, so the current gain is +1 at DC. Both
of its conveyors run on u1's bias lines, because on u2's own the xp follower's pole falls to about
5 MHz and the banks no longer cover the spread (doc/failures.rst). In the band-pass filter n1 carries no
capacitor: u1 buffers the input onto n1, and Rs with C5 gives the second pole that C2 gives in the
low-pass filter. With a capacitor on n1 as well, three poles near the centre put it at about 0.6 of
G/C and the gain there about 2 dB low, beyond the banks' reach (doc/failures.rst). The gain at the
centre is about C5 / 2 C3, so C5 is trimmed on the same code as C3 by two banks.

| block | file | contents |
|---|---|---|
| dxccii | circuits/dxccii.spice, layout/dxccii.py | xp follower (nfet pair, nfet common-source driver under a pfet current source), xn follower (differential difference pairs with cascoded tails, same output stage), zp and zn copies; each follower senses its X through its own port (xps, xns), joined to X in bluebiquad |
| bias | circuits/bias.spice | an always-on reference diode, a pfet master with a copy into a diode for each tail and cascode line, and level-shifted pfet diodes for the source lines; with en low every line keeps a trickle of about 1/800 of its current and the source lines are held at vdd |
| trim_bank | circuits/trim_bank.spice | 15 unit cap_mim_m3_1 in binary groups and a half unit for trimf, bottom plates switched to vss by nfets, and a leak nfet on each plate gated by restore |
| plate_restore | circuits/plate_restore.spice | a replica of an open bank plate on vcm and a two-stage comparator that raises restore while the replica sits more than 33 to 45 mV above vss |
| bluebiquad | circuits/bluebiquad.spice | two conveyors, bias, the plate restore, six 20 kOhm resistors, fixed MIM capacitors, two banks and estimated route loads |
| bluebiquad_cm | circuits/bluebiquad_cm.spice | the current-mode low-pass: R1 with C1 on iin, the low-pass first stage, u2's xp follower into R5 with its zp copy as iout; both conveyors on u1's bias lines |
| bluebiquad_bp | circuits/bluebiquad_bp.spice | the band-pass: u1 as a buffer into R2 on n1, u2's inverting follower into Rs (12 kOhm) and C5 (a fixed MIM and two banks), zn into R3 with C3; a 2.5 MOhm leak and an en-gated pfet hold C5's top plate at vcm |

## Results

Every row is simulated in the filter's application circuit at four corners: tt (1.80 V, 27 C), ss_cold
(ss, 1.71 V, -20 C, high R and C), ss_hot (ss, 1.71 V, 85 C, high R and C) and ff_cold (ff, 1.89 V,
-20 C, low R and C). In the extracted run the drawn conveyor, extracted with its capacitance, stands as
u1 and as u2 in every bench, while bias, the banks and the plate restore are schematics. The fixed
capacitors are sized for the extracted conveyor. The table has no schematic column, since `make
schematic` was not run on the commit of the extracted run below. The rows beyond the specification
(noise_target, stability_target, gain_margin_target, thd_target, the blocker, swing, psrr, supply,
enable and code_kick rows, and the stretch rows that print drift, sources and the sampler) are the
project's own receiver margins. The rows that end in _cm and _bp belong to the current-mode and
band-pass filters, each in its own application circuit, and f0_trimmed_fine and bank_step_fine to the
5-bit code.

<!-- results: made by doc/results.py, do not edit by hand -->
Extracted: `signoff run signoff/bluebiquad.toml` on commit 5835de3.
Each cell gives the worst value over the corners run, with its corner, and the status is that of
the extracted run.

| row | limit | unit | extracted | status |
|---|---|---|---|---|
| f0_trimmed | 0.96 to 1.04 | MHz | 0.9844 (ss_hot) | met |
| f0_trimmed_2pct | 0.98 to 1.02 | MHz | 0.9844 (ss_hot) | met |
| dc_gain | -0.5 to 0.5 | dB | -0.2133 (ss_hot) | met |
| atten_10mhz | at least 35 | dB | 39.31 (ff_cold) | met |
| thd | at most 1 | % | 0.2506 (tt) | met |
| thd_0p3 | at most 0.3 | % | 0.2506 (tt) | met |
| thd_mismatch | at most 1 | % | 0.3759 (ff_cold) | met |
| noise | at most 150 | uVrms | 109.4 (ss_hot) | met |
| offset | -25 to 25 | mV | -5.359 to 10.49 | met |
| supply_current | at most 450 | uA | 220.4 (tt) | met |
| main_typical | -0.5 to 0.5 | dB | -0.2773 (tt) | met |
| main | -0.5 to 0.5 | dB | -0.2935 (ss_hot) | met |
| stability | at least 60 | deg | 68.66 (ss_cold) | met |
| model_f0 | -3 to 3 | % | 0.7129 (ff_cold) | met |
| bank_step | at most 2 | % | 3.149 (ss_cold) | missed at tt, ss_cold, ss_hot, ff_cold |
| code_kick | -5 to 5 | mV | 0.263 (ss_hot) | met |
| code_change_settled | -1 to 1 | mV | 0.3153 (ff_cold) | met |
| supply_off | at most 1 | uA | 0.6396 (ss_hot) | met |
| supply_current_target | at most 250 | uA | 220.4 (tt) | met |
| x_node_cap | at most 150 | fF | 137.3 (ss_cold) | met |
| dda_linearity | at most 1 | mV | 0.3137 (ss_hot) | met |
| enable_time | at most 5 | us | 2.875 (ss_hot) | met |
| enable_high | at most 150 | mV | 8.725 (ss_cold) | met |
| enable_low | at least -150 | mV | -13.04 (ss_hot) | met |
| gain_margin | at least 10 | dB | 14.15 (ss_cold) | met |
| blocker_small | -0.5 to 0.5 | dB | -0.3226 (ss_hot) | met |
| blocker_150 | at most 0.5 | dB | 0.2539 (ss_cold) | met |
| swing_150 | at most 1 | % | 0.7386 (ff_cold) | met |
| swing_200 | at most 1 | % | 4.289 (ff_cold) | missed at tt, ss_cold, ss_hot, ff_cold (stretch) |
| psrr | at most -50 | dB | -32.54 (ss_cold) | missed at tt, ss_cold, ss_hot, ff_cold |
| noise_target | at most 110 | uVrms | 109.4 (ss_hot) | met |
| stability_target | at least 65 | deg | 68.66 (ss_cold) | met |
| gain_margin_target | at least 12 | dB | 14.15 (ss_cold) | met |
| thd_target | at most 0.3 | % | 0.2506 (tt) | met |
| drift_window | at most 4 | % | 7.702 (tt) | missed at tt, ss_cold, ss_hot, ff_cold (stretch) |
| sources_vcm_100 | -4 to 4 | % | 0.1927 (ff_cold) | met |
| sources_vcm_1k | -4 to 4 | % | 2.12 (ff_cold) | met |
| sources_iref_8 | -4 to 4 | % | -5.478 (ss_hot) | missed at tt, ss_hot (stretch) |
| sources_iref_12 | -4 to 4 | % | 3.928 (ss_hot) | met |
| sampled_dc_gain | -0.5 to 0.5 | dB | -4.712 (tt) | missed at tt (stretch) |
| sampled_f0 | -4 to 4 | % | 28.87 (tt) | missed at tt (stretch) |

The extracted run at each corner:

| row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f0_trimmed (MHz) | 0.9853 | 0.9863 | 0.9844 | 0.9959 |
| f0_trimmed_2pct (MHz) | 0.9853 | 0.9863 | 0.9844 | 0.9959 |
| dc_gain (dB) | -0.2 | -0.1476 | -0.2133 | -0.2053 |
| atten_10mhz (dB) | 40.27 | 39.68 | 41.34 | 39.31 |
| thd (%) | 0.2506 | 0.2048 | 0.1823 | 0.2446 |
| thd_0p3 (%) | 0.2506 | 0.2048 | 0.1823 | 0.2446 |
| thd_mismatch (%) | 0.3544 | 0.3143 | 0.2721 | 0.3759 |
| noise (uVrms) | 94.88 |  | 109.4 |  |
| offset (mV) | -5.359 to 10.49 |  |  |  |
| supply_current (uA) | 220.4 |  |  |  |
| main_typical (dB) | -0.2773 |  |  |  |
| main (dB) | -0.2773 | -0.2508 | -0.2935 | -0.2777 |
| stability (deg) | 73.06 | 68.66 | 74.02 | 71.23 |
| model_f0 (%) | 0.6301 | 0.5466 | 0.5842 | 0.7129 |
| bank_step (%) | 2.923 | 3.149 | 2.937 | 2.857 |
| code_kick (mV) | 0.2586 | 0.241 | 0.263 | 0.2475 |
| code_change_settled (mV) | 0.2931 | 0.2863 | 0.2916 | 0.3153 |
| supply_off (uA) | 0.5737 | 0.496 | 0.6396 | 0.5408 |
| supply_current_target (uA) | 220.4 |  |  |  |
| x_node_cap (fF) | 129.8 | 137.3 | 132 | 128.7 |
| dda_linearity (mV) | 0.2712 | 0.2537 | 0.3137 | 0.2106 |
| enable_time (us) | 2.604 | 2.596 | 2.875 | 2.377 |
| enable_high (mV) | 5.083 | 8.725 | 6.543 | 3.892 |
| enable_low (mV) | -8.85 | -8.226 | -13.04 | -9.545 |
| gain_margin (dB) | 16.54 | 14.15 | 16.31 | 17.07 |
| blocker_small (dB) | -0.281 | -0.3089 | -0.3226 | -0.2518 |
| blocker_150 (dB) | 0.04322 | 0.2539 | 0.1486 | -0.1265 |
| swing_150 (%) | 0.5556 | 0.7169 | 0.5445 | 0.7386 |
| swing_200 (%) | 1.65 | 2.367 | 1.395 | 4.289 |
| psrr (dB) | -38 | -32.54 | -34.9 | -39.44 |
| noise_target (uVrms) | 94.88 |  | 109.4 |  |
| stability_target (deg) | 73.06 | 68.66 | 74.02 | 71.23 |
| gain_margin_target (dB) | 16.54 | 14.15 | 16.31 | 17.07 |
| thd_target (%) | 0.2506 | 0.2048 | 0.1823 | 0.2446 |
| drift_window (%) | 7.702 | 6.839 | 6.839 | 6.375 |
| sources_vcm_100 (%) | 0.1499 | 0.1554 | 0.1206 | 0.1927 |
| sources_vcm_1k (%) | 1.659 | 1.721 | 1.252 | 2.12 |
| sources_iref_8 (%) | -4.568 | -3.843 | -5.478 | -3.948 |
| sources_iref_12 (%) | 3.178 | 2.498 | 3.928 | 2.699 |
| sampled_dc_gain (dB) | -4.712 |  |  |  |
| sampled_f0 (%) | 28.87 |  |  |  |

Phase and gain margin of each follower loop, broken at its sense port (degrees / dB):

| loop | view | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| u1.xp | extracted | 75.8 / 17.8 | 74.5 / 15.6 | 78.8 / 17.9 | 73.4 / 17.8 |
| u1.xn | extracted | 75.4 / 22.7 | 75.2 / 20.1 | 78.0 / 22.6 | 73.1 / 23.2 |
| u2.xp | extracted | 81.2 / 24.1 | 80.5 / 21.9 | 83.1 / 24.6 | 79.7 / 23.7 |
| u2.xn | extracted | 73.1 / 16.5 | 68.7 / 14.2 | 74.0 / 16.3 | 71.2 / 17.1 |

Trim at each corner, from the trim and model benches of the extracted run:

| corner | f0 code 0 (MHz) | f0 code 8 (MHz) | f0 code 15 (MHz) | code chosen (model's) | trimmed f0 (MHz) | model error at 0 / 8 / 15 (%) | model f0 code 8, ideal followers (MHz) | half step (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.3258 | 0.9073 | 0.7117 | 6 (6) | 0.9853 | +0.63 / +0.41 / +0.33 | 1.0642 | 2.92 |
| ss_cold | 1.1739 | 0.7780 | 0.6010 | 3 (3) | 0.9863 | +0.55 / +0.39 / +0.35 | 0.8702 | 3.15 |
| ss_hot | 1.0431 | 0.7054 | 0.5503 | 1 (1) | 0.9844 | +0.58 / +0.40 / +0.35 | 0.8257 | 2.94 |
| ff_cold | 1.7013 | 1.1842 | 0.9365 | 13 (13) | 0.9959 | +0.71 / +0.45 / +0.34 | 1.4069 | 2.86 |

Resistor scale, against the corner's own, that each code covers in the model's production search:

| code | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0 | 1.371 to 1.417 | 1.172 to 1.212 | 1.026 to 1.061 | 1.845 to 1.905 |
| 1 | 1.280 to 1.368 | 1.092 to 1.169 | 0.956 to 1.024 | 1.730 to 1.842 |
| 2 | 1.202 to 1.278 | 1.022 to 1.090 | 0.895 to 0.954 | 1.624 to 1.726 |
| 3 | 1.131 to 1.200 | 0.960 to 1.020 | 0.841 to 0.893 | 1.534 to 1.621 |
| 4 | 1.071 to 1.129 | 0.907 to 0.958 | 0.794 to 0.839 | 1.453 to 1.531 |
| 5 | 1.015 to 1.069 | 0.859 to 0.905 | 0.752 to 0.793 | 1.380 to 1.451 |
| 6 | 0.964 to 1.013 | 0.814 to 0.857 | 0.713 to 0.750 | 1.312 to 1.377 |
| 7 | 0.918 to 0.962 | 0.775 to 0.813 | 0.679 to 0.712 | 1.252 to 1.310 |
| 8 | 0.877 to 0.917 | 0.741 to 0.773 | 0.649 to 0.677 | 1.197 to 1.250 |
| 9 | 0.841 to 0.875 | 0.708 to 0.739 | 0.620 to 0.647 | 1.147 to 1.195 |
| 10 | 0.806 to 0.839 | 0.677 to 0.706 | 0.594 to 0.619 | 1.101 to 1.145 |
| 11 | 0.774 to 0.804 | 0.650 to 0.676 | 0.569 to 0.592 | 1.058 to 1.099 |
| 12 | 0.744 to 0.772 | 0.625 to 0.648 | 0.548 to 0.568 | 1.019 to 1.056 |
| 13 | 0.717 to 0.743 | 0.601 to 0.624 | 0.527 to 0.547 | 0.983 to 1.017 |
| 14 | 0.691 to 0.716 | 0.580 to 0.600 | 0.508 to 0.526 | 0.948 to 0.981 |
| 15 | 0.679 to 0.690 | 0.569 to 0.579 | 0.499 to 0.507 | 0.931 to 0.947 |

Enable and code changes, from the enable and code_change benches of the extracted run:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| excursion above, after en rises (mV) | 5.083 | 8.725 | 6.543 | 3.892 |
| excursion below, after en rises (mV) | -8.85 | -8.226 | -13.04 | -9.545 |
| time to within 1 mV, after en rises (us) | 2.604 | 2.596 | 2.875 | 2.377 |
| floating msb plate before the first change (mV) | -0.4473 | -0.3972 | -0.4438 | -0.4525 |
| kick of the first code change after power-up (mV) | 0.2586 | 0.241 | 0.263 | 0.2475 |
| time to within 1 mV after it (us) | 0 | 0 | 0 | 0 |
| kick of a later change (mV) | 0.2931 | 0.2863 | 0.2916 | 0.3153 |

Receiver margins, from the extracted run:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| output noise, 10 kHz to 2 MHz (uVrms) | 94.88 |  | 109.4 |  |
| THD, 100 mV peak (%) | 0.2506 | 0.2048 | 0.1823 | 0.2446 |
| THD, 150 mV peak (%) | 0.5556 | 0.7169 | 0.5445 | 0.7386 |
| THD, 200 mV peak (%) | 1.65 | 2.367 | 1.395 | 4.289 |
| 10 mV tone beside a 90 mV 10 MHz blocker, gain (dB) | -0.281 | -0.3089 | -0.3226 | -0.2518 |
| 50 mV tone beside a 150 mV 10 MHz blocker, loss (dB) | 0.04322 | 0.2539 | 0.1486 | -0.1265 |
| ripple on vdd to out, 100 kHz (dB) | -41.26 | -35.37 | -39.24 | -42.96 |
| ripple on vdd to out, 1 MHz (dB) | -38 | -32.54 | -34.9 | -39.44 |
| supply current from 10 us after en falls (uA) | 0.5737 | 0.496 | 0.6396 | 0.5408 |
| largest f0 error with the code found at 27 C and 1.80 V (%) | 7.702 | 6.839 | 6.839 | 6.375 |
| f0 shift, vcm through 100 Ohm (%) | 0.1499 | 0.1554 | 0.1206 | 0.1927 |
| f0 shift, vcm through 1 kOhm (%) | 1.659 | 1.721 | 1.252 | 2.12 |
| f0 shift, iref 8 uA (%) | -4.568 | -3.843 | -5.478 | -3.948 |
| f0 shift, iref 12 uA (%) | 3.178 | 2.498 | 3.928 | 2.699 |
| DC gain with a 2 pF sampler reset at 16 MS/s (dB) | -4.712 |  |  |  |
| f0 shift with that sampler (%) | 28.87 |  |  |  |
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

SPICE order: `bluebiquad inp out vcm iref en trim3 trim2 trim1 trim0 trimf vdd vss`, and the same for
`bluebiquad_bp`. `bluebiquad_cm` has iin and iout in place of inp and out.

| port | direction | function |
|---|---|---|
| inp | input | filter input, centred on vcm, 100 mV peak |
| out | output | high impedance (R3 with C3), drives the ADC sampling capacitance |
| iin | input | current-mode input, 5 uA peak full scale, into R1 with C1 near vcm |
| iout | output | current-mode output, a Z copy, into a node held within vcm +- 200 mV |
| vcm | input | mid-rail reference from a low-impedance source; the resistor currents return into it |
| iref | input | 10 uA sunk into an nfet diode that stays on while en is low |
| en | input | high enables; low leaves every bias line at a trickle of about 1/800 of its current, so the output stays near vcm, and draws under 1 uA |
| trim3..trim0 | input | code 0 to 15 for every bank; a higher code adds capacitance and lowers f0 |
| trimf | input | fine bit, half a unit below trim0 in every bank; low for the 4-bit code |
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
| trim_cm | benches/trim_cm.sp, benches/source_cm.sp, benches/cm.py trim | the current-mode filter's f0_cm_mhz and atten_10m_cm_db at the code of the production search, and source_2p_cm_pct, the f0 shift with 2 pF across the source in place of 0.5 pF |
| ac_cm | benches/ac_cm.sp | dc_gain_cm_db, Iout/Iin at 100 Hz, and idd_cm_ua from an operating point |
| tones_cm | benches/thd_cm.sp, benches/blocker_cm.sp, benches/cm.py tones | thd_cm_pct at 5 uA peak, 100 kHz, and gain_cm_db of a 2.5 uA tone beside a 2.5 uA 10 MHz blocker |
| noise_cm | benches/noise_cm.sp, benches/cm.py noise | iout_noise_cm_na, the output current noise from 10 kHz to 2 MHz without the 1 kOhm load's own, with the largest contributors |
| stability_cm | benches/stability_cm.sp, benches/cm.py margins | pm_cm_deg and gm_cm_db of both xp follower loops |
| model_cm | benches/conveyor.sp, benches/passives_cm.sp, benches/trim_cm.sp, benches/model_cm.py, model/bluebiquad_cm.sv | f0_error_cm_pct of the current-mode model at codes 0, 8 and 15 |
| trim_bp | benches/trim_bp.sp, benches/bp.py trim | the band-pass's f0_mhz_bp (centre) at the code of the production search, centre_gain_db_bp, and rejection_10k_db_bp and rejection_10m_db_bp below the peak |
| thd_bp | benches/thd_bp.sp, benches/bp.py thd | thd_pct_bp at 1 MHz, 100 mV peak |
| noise_bp | benches/noise_bp.sp, benches/bp.py noise | vout_uvrms_bp from 10 kHz to 2 MHz with the largest contributors |
| offset_bp | benches/offset_bp.sp | vout_mv_bp after enable, 30 fixed-seed samples at tt |
| enable_bp | benches/enable_bp.sp | enable_high_mv_bp, enable_low_mv_bp and enable_settle_us_bp, as the enable bench, and idd_bp_ua |
| code_change_bp | benches/code_change_bp.sp | code_kick_mv_bp of the first code change after a supply ramp |
| stability_bp | benches/stability_bp.sp, benches/bp.py margins | pm_deg_bp and gm_db_bp of every follower loop at code 0, and of u2's xn loop at code 15 too (the smallest and largest C5) |
| cell_bp | benches/cell_bp.sp | cx_ff_bp, the capacitance of u2's X with Rs in place |
| model_bp | benches/conveyor.sp, benches/passives_bp.sp, benches/trim_bp.sp, benches/model_bp.py, model/bluebiquad_bp.sv | f0_error_pct_bp of the band-pass model's centre at codes 0, 8 and 15 |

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

The bank carries the fine bit with its own weight, C(k, f) = C0 + k (C15 - C0) / 15 + f Cf, where Cf is
measured at code 0 with trimf high. The model runs the 5-bit search (the code times two, plus trimf)
over the same spread and prints its largest error, half_step_fine_pct, and the range that each of the
32 codes covers.

Each variant has its own model on the same conveyor parameters and passives. model/bluebiquad_cm.sv
takes the input current into R1 with C1 (the source's resistance and capacitance across it), then the
low-pass filter's first stage into n1 and u2's xp follower into R5, whose zp copy drives the 1 kOhm
load. Both stages use u1's measured conveyor, because both conveyors run on u1's bias lines in the same
loads. model/bluebiquad_bp.sv has u1 buffer the input onto n1 and u2's inverting follower drive Rs in
series with C5, with the follower's output impedance rising as s Lx above its loop's crossover:

    I_z / V_y = beta alpha(s) / (rx + s Lx + Z_L(s)),   Z_L = (Rs + 1 / s C5(k)) || C_x

Lx comes from the x-port run of benches/conveyor.sp at 1 MHz, Rs is 0.6 R from its four resistors, and
C5(k) from benches/passives_bp.sp. Its centre is where the phase has moved 90 degrees from that of the
rising slope below the band.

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
(the drawing of every block and of the whole channel). bank_step is measured by the model and missed
at every corner: with one shared 4-bit linear code the half step near code 0 stays above 2%, which
three recorded attempts in doc/design_review.rst confirm. The fine bit's 5-bit code meets 2%
(bank_step_fine). The supply rejection row and the band-pass's distortion at 1 MHz (thd_bp) are
missed too, with their attempts in doc/failures.rst. doc/failures.rst records the failures met on the
way and doc/design_review.rst the review findings with their status.
