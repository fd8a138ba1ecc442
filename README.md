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
Over the four corners, from `signoff run signoff/bluebiquad.toml` on commit bbcd50f:

| filter | top cell | trimmed f0 or centre (MHz) | gain at DC or centre (dB) | output noise, 10 kHz to 2 MHz | THD (%) | supply current, tt (uA) |
|---|---|---|---|---|---|---|
| low-pass | `bluebiquad` | 0.9836 to 0.9954 | -0.213 to -0.148 | 94.9 to 109 uVrms | 0.182 to 0.251 (100 kHz, 100 mV) | 220.4 |
| current-mode low-pass | `bluebiquad_cm` | 0.9875 to 1.014 | -0.281 to -0.231 | 5.28 to 5.36 nArms | 0.0976 to 0.526 (100 kHz, 5 uA) | 213.7 |
| band-pass | `bluebiquad_bp` | 0.99 to 1.022 | -0.403 to 0.272 | 102 to 123 uVrms | 2.05 to 2.63 (1 MHz, 100 mV) | 220.4 |
<!-- end of results filters -->

G is 1 / 20 kOhm and every C is a node capacitor of about 8 pF with its bank. With ideal followers the
low-pass filters have f0 = G / (2 pi C) and Q = 0.5. f0 is the frequency where the phase has moved 90
degrees from its DC value. In `bluebiquad` the followers' lag adds phase without a matching fall in
magnitude, which moves the 90 degree point below G / (2 pi C). After trim its gain at f0 is therefore
less than 6 dB below DC, and its -3 dB point lies above 0.64 f0. The band-pass's centre is where its
phase has moved 90 degrees from its low-frequency value.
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
Extracted: `signoff run signoff/bluebiquad.toml` on commit bbcd50f.
Each cell gives the worst value over the corners run, with its corner, and the status is that of
the extracted run.

| row | limit | unit | extracted | status |
|---|---|---|---|---|
| f0_trimmed | 0.96 to 1.04 | MHz | 0.9836 (ss_hot) | met |
| f0_trimmed_2pct | 0.98 to 1.02 | MHz | 0.9836 (ss_hot) | met |
| dc_gain | -0.5 to 0.5 | dB | -0.2133 (ss_hot) | met |
| atten_10mhz | at least 35 | dB | 39.32 (ff_cold) | met |
| thd | at most 1 | % | 0.2506 (tt) | met |
| thd_0p3 | at most 0.3 | % | 0.2506 (tt) | met |
| thd_mismatch | at most 1 | % | 0.3759 (ff_cold) | met |
| noise | at most 150 | uVrms | 109.4 (ss_hot) | met |
| offset | -25 to 25 | mV | -5.359 to 10.49 | met |
| supply_current | at most 450 | uA | 220.4 (tt) | met |
| main_typical | -0.5 to 0.5 | dB | -0.2774 (tt) | met |
| main | -0.5 to 0.5 | dB | -0.2937 (ss_hot) | met |
| stability | at least 60 | deg | 68.66 (ss_cold) | met |
| model_f0 | -3 to 3 | % | 0.7138 (ff_cold) | met |
| bank_step | at most 2 | % | 3.144 (ss_cold) | missed at tt, ss_cold, ss_hot, ff_cold |
| f0_trimmed_fine | 0.98 to 1.02 | MHz | 1.012 (ss_cold) | met |
| bank_step_fine | at most 2 | % | 1.573 (ss_cold) | met |
| code_kick | -5 to 5 | mV | 0.2644 (ss_hot) | met |
| code_change_settled | -1 to 1 | mV | 0.2933 (ss_hot) | met |
| supply_off | at most 1 | uA | 0.6396 (ss_hot) | met |
| supply_current_target | at most 250 | uA | 220.4 (tt) | met |
| x_node_cap | at most 150 | fF | 137.3 (ss_cold) | met |
| dda_linearity | at most 1 | mV | 0.3137 (ss_hot) | met |
| enable_time | at most 5 | us | 2.874 (ss_hot) | met |
| enable_high | at most 150 | mV | 8.721 (ss_cold) | met |
| enable_low | at least -150 | mV | -13.04 (ss_hot) | met |
| gain_margin | at least 10 | dB | 14.15 (ss_cold) | met |
| blocker_small | -0.5 to 0.5 | dB | -0.3227 (ss_hot) | met |
| blocker_150 | at most 0.5 | dB | 0.2539 (ss_cold) | met |
| swing_150 | at most 1 | % | 0.7386 (ff_cold) | met |
| swing_200 | at most 1 | % | 4.289 (ff_cold) | missed at tt, ss_cold, ss_hot, ff_cold (stretch) |
| psrr | at most -50 | dB | -32.54 (ss_cold) | missed at tt, ss_cold, ss_hot, ff_cold |
| noise_target | at most 110 | uVrms | 109.4 (ss_hot) | met |
| stability_target | at least 65 | deg | 68.66 (ss_cold) | met |
| gain_margin_target | at least 12 | dB | 14.15 (ss_cold) | met |
| thd_target | at most 0.3 | % | 0.2506 (tt) | met |
| drift_window | at most 4 | % | 7.769 (tt) | missed at tt, ss_cold, ss_hot, ff_cold (stretch) |
| sources_vcm_100 | -4 to 4 | % | 0.1928 (ff_cold) | met |
| sources_vcm_1k | -4 to 4 | % | 2.12 (ff_cold) | met |
| sources_iref_8 | -4 to 4 | % | -5.474 (ss_hot) | missed at tt, ss_hot (stretch) |
| sources_iref_12 | -4 to 4 | % | 3.926 (ss_hot) | met |
| sampled_dc_gain | -0.5 to 0.5 | dB | -4.712 (tt) | missed at tt (stretch) |
| sampled_f0 | -4 to 4 | % | 28.88 (tt) | missed at tt (stretch) |
| f0_trimmed_cm | 0.96 to 1.04 | MHz | 1.014 (ff_cold) | met |
| atten_10mhz_cm | at least 35 | dB | 40.1 (ff_cold) | met |
| source_cap_cm | -4 to 4 | % | -9.646 (ss_hot) | missed at tt, ss_cold, ss_hot, ff_cold (stretch) |
| dc_gain_cm | -0.5 to 0.5 | dB | -0.2806 (ss_hot) | met |
| supply_current_cm | at most 250 | uA | 213.7 (tt) | met |
| thd_cm | at most 1 | % | 0.5258 (ss_hot) | met |
| main_cm | -0.5 to 0.5 | dB | -0.3334 (ss_hot) | met |
| noise_cm | at most 7.5 | nArms | 5.359 (tt) | met |
| stability_cm | at least 65 | deg | 74.34 (ff_cold) | met |
| gain_margin_cm | at least 12 | dB | 15.68 (ss_cold) | met |
| model_f0_cm | -3 to 3 | % | 0.3492 (ss_hot) | met |
| f0_centre_bp | 0.96 to 1.04 | MHz | 1.022 (tt) | met |
| peak_gain_bp | -0.5 to 0.5 | dB | -0.4028 (ff_cold) | met |
| rejection_bp | at least 30 | dB | 33.83 (ss_cold) | met |
| rejection_10mhz_bp | at least 13 | dB | 16.37 (ss_cold) | met |
| thd_bp | at most 1 | % | 2.628 (ff_cold) | missed at tt, ss_cold, ss_hot, ff_cold |
| noise_bp | at most 150 | uVrms | 123 (ss_hot) | met |
| offset_bp | -25 to 25 | mV | -3.999 to 3.743 | met |
| enable_bp | at most 5 | us | 2.903 (ss_cold) | met |
| enable_high_bp | at most 150 | mV | 46.44 (ss_hot) | met |
| enable_low_bp | at least -150 | mV | -10.16 (ff_cold) | met |
| supply_current_bp | at most 250 | uA | 220.4 (tt) | met |
| code_change_bp | -5 to 5 | mV | 0.2676 (ff_cold) | met |
| stability_bp | at least 65 | deg | 66.92 (ff_cold) | met |
| gain_margin_bp | at least 12 | dB | 15.53 (ss_cold) | met |
| x_node_cap_bp | at most 150 | fF | 148.3 (ss_cold) | met |
| model_f0_bp | -3 to 3 | % | 0.9614 (ss_hot) | met |

The extracted run at each corner:

| row | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| f0_trimmed (MHz) | 0.9845 | 0.9855 | 0.9836 | 0.9954 |
| f0_trimmed_2pct (MHz) | 0.9845 | 0.9855 | 0.9836 | 0.9954 |
| dc_gain (dB) | -0.2 | -0.1476 | -0.2133 | -0.2053 |
| atten_10mhz (dB) | 40.28 | 39.7 | 41.36 | 39.32 |
| thd (%) | 0.2506 | 0.2048 | 0.1822 | 0.2446 |
| thd_0p3 (%) | 0.2506 | 0.2048 | 0.1822 | 0.2446 |
| thd_mismatch (%) | 0.3544 | 0.3142 | 0.272 | 0.3759 |
| noise (uVrms) | 94.85 |  | 109.4 |  |
| offset (mV) | -5.359 to 10.49 |  |  |  |
| supply_current (uA) | 220.4 |  |  |  |
| main_typical (dB) | -0.2774 |  |  |  |
| main (dB) | -0.2774 | -0.251 | -0.2937 | -0.2777 |
| stability (deg) | 73.06 | 68.66 | 74.02 | 71.23 |
| model_f0 (%) | 0.6353 | 0.5463 | 0.5857 | 0.7138 |
| bank_step (%) | 2.919 | 3.144 | 2.933 | 2.853 |
| f0_trimmed_fine (MHz) | 1.006 | 1.012 | 1.012 | 0.9954 |
| bank_step_fine (%) | 1.437 | 1.573 | 1.461 | 1.419 |
| code_kick (mV) | 0.2627 | 0.2342 | 0.2644 | 0.2396 |
| code_change_settled (mV) | 0.293 | 0.2718 | 0.2933 | 0.2914 |
| supply_off (uA) | 0.5737 | 0.4959 | 0.6396 | 0.5408 |
| supply_current_target (uA) | 220.4 |  |  |  |
| x_node_cap (fF) | 129.8 | 137.3 | 132 | 128.7 |
| dda_linearity (mV) | 0.2712 | 0.2537 | 0.3137 | 0.2106 |
| enable_time (us) | 2.604 | 2.597 | 2.874 | 2.377 |
| enable_high (mV) | 5.082 | 8.721 | 6.542 | 3.891 |
| enable_low (mV) | -8.85 | -8.226 | -13.04 | -9.541 |
| gain_margin (dB) | 16.54 | 14.15 | 16.31 | 17.07 |
| blocker_small (dB) | -0.2811 | -0.309 | -0.3227 | -0.2519 |
| blocker_150 (dB) | 0.04322 | 0.2539 | 0.1486 | -0.1265 |
| swing_150 (%) | 0.5556 | 0.7168 | 0.5445 | 0.7386 |
| swing_200 (%) | 1.65 | 2.367 | 1.395 | 4.289 |
| psrr (dB) | -38 | -32.54 | -34.9 | -39.44 |
| noise_target (uVrms) | 94.85 |  | 109.4 |  |
| stability_target (deg) | 73.06 | 68.66 | 74.02 | 71.23 |
| gain_margin_target (dB) | 16.54 | 14.15 | 16.31 | 17.07 |
| thd_target (%) | 0.2506 | 0.2048 | 0.1822 | 0.2446 |
| drift_window (%) | 7.769 | 6.917 | 6.917 | 6.308 |
| sources_vcm_100 (%) | 0.1519 | 0.1558 | 0.116 | 0.1928 |
| sources_vcm_1k (%) | 1.66 | 1.722 | 1.258 | 2.12 |
| sources_iref_8 (%) | -4.565 | -3.841 | -5.474 | -3.946 |
| sources_iref_12 (%) | 3.176 | 2.497 | 3.926 | 2.697 |
| sampled_dc_gain (dB) | -4.712 |  |  |  |
| sampled_f0 (%) | 28.88 |  |  |  |
| f0_trimmed_cm (MHz) | 0.998 | 0.9926 | 0.9875 | 1.014 |
| atten_10mhz_cm (dB) | 41.15 | 41.14 | 42.75 | 40.1 |
| source_cap_cm (%) | -8.418 | -9.177 | -9.646 | -7.267 |
| dc_gain_cm (dB) | -0.2657 | -0.2307 | -0.2806 | -0.252 |
| supply_current_cm (uA) | 213.7 |  |  |  |
| thd_cm (%) | 0.1784 | 0.09756 | 0.5258 | 0.1471 |
| main_cm (dB) | -0.3293 | -0.2995 | -0.3334 | -0.3178 |
| noise_cm (nArms) | 5.359 |  | 5.283 |  |
| stability_cm (deg) | 76.64 | 75.47 | 79.48 | 74.34 |
| gain_margin_cm (dB) | 17.87 | 15.68 | 18 | 17.95 |
| model_f0_cm (%) | 0.3166 | 0.3293 | 0.3492 | 0.3203 |
| f0_centre_bp (MHz) | 1.022 | 0.99 | 1.004 | 0.9949 |
| peak_gain_bp (dB) | -0.08556 | 0.09995 | 0.2723 | -0.4028 |
| rejection_bp (dB) | 34.53 | 33.83 | 34.43 | 34.17 |
| rejection_10mhz_bp (dB) | 17.78 | 16.37 | 20.24 | 16.4 |
| thd_bp (%) | 2.338 | 2.164 | 2.054 | 2.628 |
| noise_bp (uVrms) | 101.6 |  | 123 |  |
| offset_bp (mV) | -3.999 to 3.743 |  |  |  |
| enable_bp (us) | 2.324 | 2.903 | 2.693 | 2.325 |
| enable_high_bp (mV) | 34.5 | 19.65 | 46.44 | 27.5 |
| enable_low_bp (mV) | -5.596 | -2.094 | -5.171 | -10.16 |
| supply_current_bp (uA) | 220.4 |  |  |  |
| code_change_bp (mV) | 0.2562 | 0.2501 | 0.2638 | 0.2676 |
| stability_bp (deg) | 70.03 | 72.41 | 71.75 | 66.92 |
| gain_margin_bp (dB) | 17.69 | 15.53 | 17.87 | 17.73 |
| x_node_cap_bp (fF) | 139.1 | 148.3 | 143 | 136.4 |
| model_f0_bp (%) | 0.8532 | 0.9369 | 0.9614 | 0.7826 |

Phase and gain margin of each follower loop, broken at its sense port (degrees / dB):

| loop | view | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| u1.xp | extracted | 75.8 / 17.8 | 74.5 / 15.6 | 78.8 / 17.9 | 73.4 / 17.8 |
| u1.xn | extracted | 75.4 / 22.7 | 75.2 / 20.1 | 78.0 / 22.6 | 73.1 / 23.2 |
| u2.xp | extracted | 81.2 / 24.1 | 80.5 / 21.9 | 83.1 / 24.6 | 79.7 / 23.7 |
| u2.xn | extracted | 73.1 / 16.5 | 68.7 / 14.2 | 74.0 / 16.3 | 71.2 / 17.1 |

Trim at each corner, from the trim and model benches of the extracted run:

| corner | f0 code 0 (MHz) | f0 code 8 (MHz) | f0 code 15 (MHz) | code chosen (model's) | trimmed f0 (MHz) | 5-bit code | 5-bit trimmed f0 (MHz) | model error at 0 / 8 / 15 (%) | model f0 code 8, ideal followers (MHz) | half step, 4-bit / 5-bit (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.3245 | 0.9067 | 0.7114 | 6 (6) | 0.9845 | 11 | 1.0062 | +0.64 / +0.41 / +0.33 | 1.0634 | 2.92 / 1.44 |
| ss_cold | 1.1728 | 0.7775 | 0.6007 | 3 (3) | 0.9855 | 5 | 1.0120 | +0.55 / +0.39 / +0.35 | 0.8696 | 3.14 / 1.57 |
| ss_hot | 1.0421 | 0.7049 | 0.5500 | 1 (1) | 0.9836 | 1 | 1.0117 | +0.59 / +0.40 / +0.35 | 0.8251 | 2.93 / 1.46 |
| ff_cold | 1.6996 | 1.1834 | 0.9360 | 13 (13) | 0.9954 | 26 | 0.9954 | +0.71 / +0.45 / +0.34 | 1.4058 | 2.85 / 1.42 |

Resistor scale, against the corner's own, that each code covers in the model's production search:

| code | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0 | 1.369 to 1.415 | 1.170 to 1.211 | 1.024 to 1.060 | 1.843 to 1.903 |
| 1 | 1.279 to 1.367 | 1.091 to 1.168 | 0.955 to 1.022 | 1.728 to 1.839 |
| 2 | 1.201 to 1.276 | 1.021 to 1.089 | 0.894 to 0.953 | 1.623 to 1.724 |
| 3 | 1.130 to 1.199 | 0.959 to 1.019 | 0.840 to 0.892 | 1.532 to 1.620 |
| 4 | 1.069 to 1.128 | 0.906 to 0.957 | 0.794 to 0.838 | 1.452 to 1.529 |
| 5 | 1.014 to 1.067 | 0.858 to 0.904 | 0.751 to 0.792 | 1.378 to 1.449 |
| 6 | 0.963 to 1.012 | 0.814 to 0.856 | 0.713 to 0.750 | 1.311 to 1.376 |
| 7 | 0.918 to 0.961 | 0.774 to 0.812 | 0.678 to 0.711 | 1.251 to 1.308 |
| 8 | 0.876 to 0.916 | 0.740 to 0.773 | 0.648 to 0.677 | 1.196 to 1.249 |
| 9 | 0.840 to 0.875 | 0.707 to 0.739 | 0.619 to 0.647 | 1.146 to 1.194 |
| 10 | 0.805 to 0.839 | 0.677 to 0.706 | 0.593 to 0.618 | 1.100 to 1.144 |
| 11 | 0.773 to 0.804 | 0.649 to 0.676 | 0.569 to 0.592 | 1.057 to 1.098 |
| 12 | 0.744 to 0.772 | 0.625 to 0.648 | 0.548 to 0.568 | 1.018 to 1.055 |
| 13 | 0.717 to 0.742 | 0.601 to 0.624 | 0.526 to 0.547 | 0.982 to 1.016 |
| 14 | 0.691 to 0.716 | 0.580 to 0.600 | 0.508 to 0.525 | 0.948 to 0.981 |
| 15 | 0.678 to 0.690 | 0.569 to 0.579 | 0.498 to 0.507 | 0.931 to 0.946 |

The same with the fine bit, in the model's 5-bit search:

| 5-bit code (trim, trimf) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 0 (0, 0) | 1.392 to 1.415 | 1.190 to 1.211 | 1.042 to 1.060 | 1.873 to 1.903 |
| 1 (0, 1) | 1.344 to 1.389 | 1.148 to 1.188 | 1.005 to 1.040 | 1.810 to 1.869 |
| 2 (1, 0) | 1.300 to 1.342 | 1.108 to 1.146 | 0.970 to 1.003 | 1.752 to 1.807 |
| 3 (1, 1) | 1.258 to 1.298 | 1.071 to 1.106 | 0.937 to 0.968 | 1.700 to 1.749 |
| 4 (2, 0) | 1.219 to 1.256 | 1.037 to 1.069 | 0.908 to 0.935 | 1.646 to 1.697 |
| 5 (2, 1) | 1.181 to 1.217 | 1.004 to 1.035 | 0.879 to 0.906 | 1.599 to 1.643 |
| 6 (3, 0) | 1.147 to 1.179 | 0.974 to 1.002 | 0.853 to 0.877 | 1.554 to 1.597 |
| 7 (3, 1) | 1.114 to 1.145 | 0.945 to 0.972 | 0.827 to 0.851 | 1.510 to 1.551 |
| 8 (4, 0) | 1.083 to 1.112 | 0.918 to 0.943 | 0.804 to 0.826 | 1.470 to 1.508 |
| 9 (4, 1) | 1.054 to 1.081 | 0.893 to 0.917 | 0.782 to 0.803 | 1.431 to 1.468 |
| 10 (5, 0) | 1.027 to 1.052 | 0.869 to 0.891 | 0.761 to 0.780 | 1.396 to 1.429 |
| 11 (5, 1) | 1.001 to 1.025 | 0.847 to 0.868 | 0.741 to 0.760 | 1.361 to 1.393 |
| 12 (6, 0) | 0.975 to 0.999 | 0.824 to 0.845 | 0.722 to 0.740 | 1.327 to 1.359 |
| 13 (6, 1) | 0.952 to 0.974 | 0.804 to 0.823 | 0.705 to 0.721 | 1.297 to 1.325 |
| 14 (7, 0) | 0.930 to 0.951 | 0.785 to 0.803 | 0.687 to 0.703 | 1.267 to 1.294 |
| 15 (7, 1) | 0.908 to 0.928 | 0.766 to 0.783 | 0.671 to 0.686 | 1.238 to 1.265 |
| 16 (8, 0) | 0.886 to 0.906 | 0.747 to 0.764 | 0.656 to 0.669 | 1.209 to 1.236 |
| 17 (8, 1) | 0.867 to 0.884 | 0.730 to 0.746 | 0.640 to 0.654 | 1.183 to 1.207 |
| 18 (9, 0) | 0.848 to 0.865 | 0.714 to 0.729 | 0.626 to 0.638 | 1.158 to 1.181 |
| 19 (9, 1) | 0.831 to 0.846 | 0.699 to 0.713 | 0.612 to 0.625 | 1.134 to 1.156 |
| 20 (10, 0) | 0.813 to 0.829 | 0.685 to 0.698 | 0.600 to 0.611 | 1.111 to 1.132 |
| 21 (10, 1) | 0.796 to 0.811 | 0.669 to 0.683 | 0.588 to 0.599 | 1.090 to 1.110 |
| 22 (11, 0) | 0.780 to 0.795 | 0.657 to 0.668 | 0.575 to 0.586 | 1.069 to 1.088 |
| 23 (11, 1) | 0.765 to 0.779 | 0.643 to 0.655 | 0.564 to 0.574 | 1.048 to 1.067 |
| 24 (12, 0) | 0.751 to 0.763 | 0.631 to 0.642 | 0.553 to 0.562 | 1.027 to 1.046 |
| 25 (12, 1) | 0.737 to 0.749 | 0.618 to 0.630 | 0.542 to 0.552 | 1.009 to 1.025 |
| 26 (13, 0) | 0.724 to 0.736 | 0.607 to 0.617 | 0.531 to 0.541 | 0.991 to 1.007 |
| 27 (13, 1) | 0.710 to 0.722 | 0.595 to 0.605 | 0.521 to 0.530 | 0.974 to 0.989 |
| 28 (14, 0) | 0.697 to 0.709 | 0.585 to 0.594 | 0.513 to 0.520 | 0.956 to 0.972 |
| 29 (14, 1) | 0.685 to 0.696 | 0.574 to 0.584 | 0.503 to 0.512 | 0.939 to 0.955 |
| 30 (15, 0) | 0.678 to 0.683 | 0.569 to 0.573 | 0.498 to 0.502 | 0.931 to 0.938 |
| 31 (15, 1) | never | never | never | never |

Enable and code changes, from the enable and code_change benches of the extracted run:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| excursion above, after en rises (mV) | 5.082 | 8.721 | 6.542 | 3.891 |
| excursion below, after en rises (mV) | -8.85 | -8.226 | -13.04 | -9.541 |
| time to within 1 mV, after en rises (us) | 2.604 | 2.597 | 2.874 | 2.377 |
| floating msb plate before the first change (mV) | -0.4553 | -0.403 | -0.4568 | -0.4526 |
| kick of the first code change after power-up (mV) | 0.2627 | 0.2342 | 0.2644 | 0.2396 |
| time to within 1 mV after it (us) | 0 | 0 | 0 | 0 |
| kick of a later change (mV) | 0.293 | 0.2718 | 0.2933 | 0.2914 |

Receiver margins, from the extracted run:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| output noise, 10 kHz to 2 MHz (uVrms) | 94.85 |  | 109.4 |  |
| THD, 100 mV peak (%) | 0.2506 | 0.2048 | 0.1822 | 0.2446 |
| THD, 150 mV peak (%) | 0.5556 | 0.7168 | 0.5445 | 0.7386 |
| THD, 200 mV peak (%) | 1.65 | 2.367 | 1.395 | 4.289 |
| 10 mV tone beside a 90 mV 10 MHz blocker, gain (dB) | -0.2811 | -0.309 | -0.3227 | -0.2519 |
| 50 mV tone beside a 150 mV 10 MHz blocker, loss (dB) | 0.04322 | 0.2539 | 0.1486 | -0.1265 |
| ripple on vdd to out, 100 kHz (dB) | -41.26 | -35.37 | -39.24 | -42.96 |
| ripple on vdd to out, 1 MHz (dB) | -38 | -32.54 | -34.9 | -39.44 |
| supply current from 10 us after en falls (uA) | 0.5737 | 0.4959 | 0.6396 | 0.5408 |
| largest f0 error with the code found at 27 C and 1.80 V (%) | 7.769 | 6.917 | 6.917 | 6.308 |
| f0 shift, vcm through 100 Ohm (%) | 0.1519 | 0.1558 | 0.116 | 0.1928 |
| f0 shift, vcm through 1 kOhm (%) | 1.66 | 1.722 | 1.258 | 2.12 |
| f0 shift, iref 8 uA (%) | -4.565 | -3.841 | -5.474 | -3.946 |
| f0 shift, iref 12 uA (%) | 3.176 | 2.497 | 3.926 | 2.697 |
| DC gain with a 2 pF sampler reset at 16 MS/s (dB) | -4.712 |  |  |  |
| f0 shift with that sampler (%) | 28.88 |  |  |  |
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
three recorded attempts in doc/attempts/ confirm. The fine bit's 5-bit code meets 2%
(bank_step_fine). The supply rejection row and the band-pass's distortion at 1 MHz (thd_bp) are
missed too, with their attempts in doc/failures.rst. doc/failures.rst records the failures met on the
way and doc/design_review.rst the review findings with their status.
