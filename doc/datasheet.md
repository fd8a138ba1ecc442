# bluebiquad datasheet

bluebiquad is one channel of a second-order low-pass baseband filter for the I and Q paths of a low-IF
receiver, placed between the mixer and the ADC, in SKY130 at 1.8 V. Two dual-X second-generation
current conveyors (DXCCII) form two lossy integrators, each with a 20 kOhm res_high_po resistor and a
MIM capacitor. With ideal followers the filter is

    Vout/Vin = -G^2 / (sC + G)^2,   f0 = G / (2 pi C),   Q = 0.5

f0 is the frequency where the phase has moved 90 degrees from its DC value of 180 degrees. The
followers' lag adds phase without a matching fall in magnitude, which moves this point below
G / (2 pi C). After trim the gain at f0 is therefore less than 6 dB below DC, and the -3 dB point lies
above 0.64 f0. A binary bank in each capacitor (four bits and a half-unit fine bit) trims f0 to
1.00 MHz. The filter has no logic: the trim code and the enable are pins.

## Block diagram

```
 mixer               dxccii u1                          dxccii u2
 --1 kOhm-- inp --> y          zp --> n1 ------------> y          zn --> out --> ADC (2 pF)
                    xp - R4 - vcm     |                 xn - R5 - vcm     |
                    xn - Rd1 - vcm    R2 || C2(trim)    xp - Rd2 - vcm    R3 || C3(trim)
                    zn - vcm          to vcm / vss      zp - vcm          to vcm / vss

 iref --> bias --> source, tail and cascode lines to each conveyor   trim3..trim0, trimf --> both banks
 vcm --> plate restore --> leaks of the open bank plates
```

The first stage uses the xp follower of u1 and its zp copy, and the second the inverting xn follower of
u2 and its zn copy. Each unused X terminal drives a dummy 20 kOhm resistor to vcm.

## Pins

| pin | direction | function |
|---|---|---|
| inp | input | filter input, centred on vcm, 100 mV peak |
| out | output | high impedance (R3 with C3), drives the ADC sampling capacitance |
| vcm | input | mid-rail reference; the resistor currents return into it |
| iref | input | 10 uA sunk into an nfet diode, which stays on while en is low |
| en | input | high enables; low leaves every bias line at a trickle, so the output stays near vcm |
| trim3..trim0 | input | code 0 to 15 for both banks; a higher code adds capacitance and lowers f0 |
| trimf | input | fine bit of both banks, a half unit below trim0; tie low for the 4-bit code |
| vdd, vss | supply | 1.8 V and ground |

SPICE order: `bluebiquad inp out vcm iref en trim3 trim2 trim1 trim0 trimf vdd vss`.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdd | 1.71 | 1.80 | 1.89 | V |
| temperature | -20 | 27 | 85 | C |
| vcm | | vdd / 2 | | V |
| iref | | 10 | | uA |
| input amplitude around vcm | | | 100 | mV peak |
| load at out | | 2 | | pF, not reset by the ADC |
| source resistance at inp | | 1 | | kOhm |

vcm must come from a low-impedance source: the six resistors return up to about 30 uA of signal current
into it, and the benches drive it through 10 Ohm. The sources bench gives the f0 shift with vcm
driven through 100 Ohm and 1 kOhm, and with iref 20% low or high, at the code found with the nominal
sources; the margins table below lists it at each corner. The trim must therefore be found with vcm
and iref as they will be in use. iref should be sunk from a current source that cannot rise above
vdd, such as a pfet mirror, and must be settled before en rises: with en high and iref arriving 40 us
after the supply, a scratch deck of the design review on commit abed823 saw the output swing to
-248 mV at ss_cold. While en is low the reference diode stays on, so iref still sinks its 10 uA, and
the same review measured about 4.4 uA drawn from vcm at ff_cold besides 0.41 uA from vdd. The trim
pins and en are static logic levels at vdd and vss.

out is R3 with C3, about 20 kOhm with 6 pF, and must drive a load that keeps its charge: a
continuous-time ADC input, a sampling ADC that does not reset its capacitor, or a buffer. A 2 pF
sampling capacitor reset to vcm at every sample at 16 MS/s looks like about 31 kOhm across R3, and
the sampling bench shows the DC gain and f0 that result (margins table, sampled rows).

## Electrical characteristics

Every figure is simulated in the application circuit above at four corners: tt (1.80 V, 27 C), ss_cold
(ss, 1.71 V, -20 C, high R and C), ss_hot (ss, 1.71 V, 85 C, high R and C) and ff_cold (ff, 1.89 V,
-20 C, low R and C). The conveyor is the drawn cell, extracted with its capacitance, in both positions.
Bias, the banks and the plate restore are schematics with junction areas, with estimated route loads
between the blocks. Min and max are over the corners named in the
conditions, and typ is tt.

<!-- results: made by doc/results.py, do not edit by hand -->
Over the corners tt, ss_cold, ss_hot and ff_cold, from `signoff run signoff/bluebiquad.toml` on commit bbcd50f, with the conveyor extracted:

| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| f0 before trim, code 0 |  | 1.042 | 1.325 | 1.7 | MHz |
| f0 before trim, code 8 |  | 0.7049 | 0.9067 | 1.183 | MHz |
| f0 before trim, code 15 |  | 0.55 | 0.7114 | 0.936 | MHz |
| f0 after trim | code from the production search | 0.9836 | 0.9845 | 0.9954 | MHz |
| DC gain |  | -0.2133 | -0.2 | -0.1476 | dB |
| attenuation at 10 MHz | below the DC gain, trimmed | 39.32 | 40.28 | 41.36 | dB |
| THD | 100 kHz, 100 mV peak, trimmed | 0.1822 | 0.2506 | 0.2506 | % |
| THD under mismatch | as THD, 30 fixed-seed samples a corner | 0.1365 |  | 0.3759 | % |
| output noise | 10 kHz to 2 MHz, tt and ss_hot | 94.85 | 94.85 | 109.4 | uVrms |
| output offset | mean -3 and +3 sigma of 30 samples, tt | -5.359 |  | 10.49 | mV |
| supply current | en high, tt | 220.4 | 220.4 | 220.4 | uA |
| supply current, disabled | from 10 us after en falls | 0.4959 | 0.5737 | 0.6396 | uA |
| phase margin | every follower loop | 68.66 |  | 83.07 | deg |
| gain margin | every follower loop | 14.15 |  | 24.57 | dB |
| enable time | en rising to within 1 mV | 2.377 | 2.604 | 2.874 | us |
| tone gain with a blocker | 50 mV at 100 kHz with 50 mV at 10 MHz | -0.2937 | -0.2774 | -0.251 | dB |
| model f0 error | codes 0, 8 and 15 | 0.3317 |  | 0.7138 | % |

Resistor scale that each code covers in the model's production search, at each corner:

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

Resistor scale that each 5-bit code covers with the fine bit, at each corner:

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

Trim at each corner:

| corner | f0 code 0 (MHz) | f0 code 8 (MHz) | f0 code 15 (MHz) | code chosen (model's) | trimmed f0 (MHz) | 5-bit code | 5-bit trimmed f0 (MHz) | model error at 0 / 8 / 15 (%) | model f0 code 8, ideal followers (MHz) | half step, 4-bit / 5-bit (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.3245 | 0.9067 | 0.7114 | 6 (6) | 0.9845 | 11 | 1.0062 | +0.64 / +0.41 / +0.33 | 1.0634 | 2.92 / 1.44 |
| ss_cold | 1.1728 | 0.7775 | 0.6007 | 3 (3) | 0.9855 | 5 | 1.0120 | +0.55 / +0.39 / +0.35 | 0.8696 | 3.14 / 1.57 |
| ss_hot | 1.0421 | 0.7049 | 0.5500 | 1 (1) | 0.9836 | 1 | 1.0117 | +0.59 / +0.40 / +0.35 | 0.8251 | 2.93 / 1.46 |
| ff_cold | 1.6996 | 1.1834 | 0.9360 | 13 (13) | 0.9954 | 26 | 0.9954 | +0.71 / +0.45 / +0.34 | 1.4058 | 2.85 / 1.42 |

Enable and code changes:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| excursion above, after en rises (mV) | 5.082 | 8.721 | 6.542 | 3.891 |
| excursion below, after en rises (mV) | -8.85 | -8.226 | -13.04 | -9.541 |
| time to within 1 mV, after en rises (us) | 2.604 | 2.597 | 2.874 | 2.377 |
| floating msb plate before the first change (mV) | -0.4553 | -0.403 | -0.4568 | -0.4526 |
| kick of the first code change after power-up (mV) | 0.2627 | 0.2342 | 0.2644 | 0.2396 |
| time to within 1 mV after it (us) | 0 | 0 | 0 | 0 |
| kick of a later change (mV) | 0.293 | 0.2718 | 0.2933 | 0.2914 |

Receiver margins at each corner:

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

![response at codes 0, 8 and 15](response.png)

![f0 against code at each corner](f0_code.png)

![trimmed f0 at each corner](f0_trimmed.png)

## Trim

The code is found by successive approximation from the MSB, with f0 measured at each trial code,
followed by a choice between the code found and the next code up, whichever is nearer 1 MHz. The trim
bench and the model run this same search. Since the bank adds equal steps of capacitance, the step in
f0 is largest at code 0, and the half step there sets the trim's worst error. The corner spread of the
RC product (about 1.77 to 1 with the followers' lag) needs the whole bank, so with 15 equal steps the
half step near code 0 cannot fall below about 2.5%. The coverage table above gives, for each code, the
scale of every resistor, against that corner's, over which the search picks that code.

The fine bit trimf switches half a unit in each bank, so that trim3..trim0 and trimf form a binary
5-bit code (the 4-bit code times two, plus trimf) with weights of 0.5, 1, 2, 4 and 8 units. The same
search over these 32 codes, MSB first and then the nearer neighbour, halves the step. The trim bench
runs it on the transistors, and the model runs it over the whole spread with the half unit's own
measured weight, giving the 5-bit columns of the trim table and the second coverage table. With trimf
tied low the filter is the 4-bit filter of every other row.

f0 drifts with temperature, because res_high_po has a positive coefficient and the followers' lag
grows as the die warms. A code found once at 27 C does not hold the 4% window over -20 to 85 C (the
drift row of the margins table), so the search must be run in the system at its operating temperature
against its reference clock. It must be run again before the die temperature has moved 3 C from that
of the last search with the 4-bit code, or 10 C with the 5-bit code. These moves are bounded from the
extracted run of `signoff run signoff/bluebiquad.toml` on commit bbcd50f. With the code found at 27 C
and 1.80 V, f0 stayed within 7.8% of 1 MHz at -20 and 85 C and at 1.71 and 1.89 V (the drift row,
largest at tt). Taking its error at 27 C as at most the largest half step of the trim table, 3.1%, f0
moved at most 10.9% over 47 C or more, which is 0.23% per degree if the drift is linear. A search
leaves f0 within 3.1% of 1 MHz with the 4-bit code and 1.6% with the 5-bit code, so 0.9% and 2.4% of
the window remain for drift.

## Start-up and code changes

The filter settles within the enable time given above after en rises, with the excursions of the
start-up table. While en is low every bias line keeps a trickle of its current, so the followers hold
their X terminals and the output stays near vcm, and the supply current falls below 1 uA within 10 us.
While the supply ramps, each bank capacitor whose switch is open has a floating bottom plate, which
follows its top plate up. The plate restore watches a replica of such a plate on vcm and, while the
replica sits more than 33 to 45 mV above vss, turns on a leak on every open plate until the plates are
back at vss. The first code change after power-up therefore kicks the output no more than a later one
(start-up table), and no power-up sequence is needed. The same happens whenever vcm moves the open
plates by more than that threshold.

## Current-mode filter

bluebiquad_cm is the current-mode low-pass filter for a mixer with a current output. The input
current develops V(iin) across R1 with C1, u1 forms the first lossy integrator into n1 as in the
low-pass filter, and u2's xp follower drives R5 while its zp copy gives the output current:

    Iout/Iin = G^2 / ((sC1 + G)(sC2 + G)),   +1 at DC

C1 is a fixed MIM with the same 5-bit bank. It takes the place of the low-pass filter's C3 without the
ADC's 2 pF, less the source's 0.5 pF. Both conveyors run on u1's bias lines, since on u2's own the xp
follower's pole sits near 5 MHz and the banks would no longer cover the spread. u2's unused inverting
follower drives its dummy resistor and its zn copy returns to vcm.

| pin | direction | function |
|---|---|---|
| iin | input | current input, 5 uA peak full scale, into a node held near vcm by R1 with C1 |
| iout | output | current output, a Z copy of high impedance, into a node held within vcm +- 200 mV |
| vcm, iref, en, trim3..trim0, trimf, vdd, vss | | as the low-pass filter |

SPICE order: `bluebiquad_cm iin iout vcm iref en trim3 trim2 trim1 trim0 trimf vdd vss`.

The benches drive iin from a current source with 1 MOhm and 0.5 pF across it, a mixer's cascoded
output, and load iout with 1 kOhm to vcm, a current-input stage. The source's capacitance adds to C1,
so it moves f0 at a given code. The production search trims a fixed source capacitance out with the
rest of the spread, as long as code 0 still reaches 1.04 MHz at ss_hot. With 0.5 pF code 0 gives
1.046 MHz there, and 2 pF in place of 0.5 pF lowers f0 by 7.3% to 9.6% (trim table and electrical
table below), about 5% to 6.5% a picofarad. The source's capacitance across iin must therefore stay
under about 0.6 pF. The noise row leaves out the 1 kOhm load's own thermal noise, which belongs to the
next stage.

<!-- results current-mode: made by doc/results.py, do not edit by hand -->
Over the four corners, from `signoff run signoff/bluebiquad.toml` on commit bbcd50f, with the conveyor extracted:

| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| f0 before trim, code 0 |  | 1.046 | 1.347 | 1.751 | MHz |
| f0 before trim, code 8 |  | 0.7079 | 0.9185 | 1.209 | MHz |
| f0 before trim, code 15 |  | 0.5527 | 0.7195 | 0.953 | MHz |
| f0 after trim | code from the production search | 0.9875 | 0.998 | 1.014 | MHz |
| DC current gain | Iout / Iin at 100 Hz | -0.2806 | -0.2657 | -0.2307 | dB |
| attenuation at 10 MHz | below the DC gain, trimmed | 40.1 | 41.15 | 42.75 | dB |
| THD | 100 kHz, 5 uA peak, trimmed | 0.09756 | 0.1784 | 0.5258 | % |
| output current noise | 10 kHz to 2 MHz, without the load's own, tt and ss_hot | 5.283 | 5.359 | 5.359 | nArms |
| tone gain with a blocker | 2.5 uA at 100 kHz with 2.5 uA at 10 MHz | -0.3334 | -0.3293 | -0.2995 | dB |
| phase margin | both xp follower loops | 74.34 |  | 79.54 | deg |
| gain margin | both xp follower loops | 15.68 |  | 18.05 | dB |
| supply current | en high, tt | 213.7 | 213.7 | 213.7 | uA |
| f0 shift with 2 pF at the source | against 0.5 pF, at the same code | -9.646 | -8.418 | -7.267 | % |
| model f0 error | codes 0, 8 and 15 | 0.174 |  | 0.3492 | % |

Trim at each corner, from the variant's trim and model benches:

| corner | f0 code 0 (MHz) | f0 code 8 (MHz) | f0 code 15 (MHz) | code chosen | trimmed f0 (MHz) | model error at 0 / 8 / 15 (%) |
|---|---|---|---|---|---|---|
| tt | 1.3473 | 0.9185 | 0.7195 | 6 | 0.9980 | +0.32 / +0.25 / +0.22 |
| ss_cold | 1.1818 | 0.7830 | 0.6051 | 3 | 0.9926 | +0.33 / +0.29 / +0.27 |
| ss_hot | 1.0462 | 0.7079 | 0.5527 | 1 | 0.9875 | +0.35 / +0.30 / +0.29 |
| ff_cold | 1.7514 | 1.2092 | 0.9530 | 13 | 1.0143 | +0.32 / +0.22 / +0.17 |
<!-- end of results current-mode -->

![current-mode response at codes 0, 8 and 15](response_cm.png)

## Band-pass filter

bluebiquad_bp is the band-pass filter for a second channel, with the pins of the low-pass filter.
u1 buffers the input onto n1, which carries R2 and no capacitor, and u2's inverting follower drives
C5 through a series resistor Rs. C5's current, copied by zn into R3 with C3, gives

    Vout/Vin = -Y5 / (sC3 + G),   Y5 = sC5 / (1 + s Rs C5)

which is the dissertation's band-pass with the second pole set by Rs and C5 in place of C2. Rs is
12 kOhm, four 20 kOhm resistors as (20k + 20k || 20k) || 20k. It keeps the follower's load resistive
above the centre, so that its loop keeps its phase margin with C5 of 9 to 19 pF. C5 is a fixed MIM
with two banks on the same code as C3's bank, so that C5 tracks C3 and the gain at the centre, about
C5 / 2 C3, stays near 0 dB at every code. The centre is where the phase has moved 90 degrees from
its low-frequency value. Below the band the output has no DC path from the input, so the mixer's
offset and flicker noise are removed.

X has no DC path through C5, so a 2.5 MOhm res_high_po leak holds C5's top plate at vcm. While en is
low, a pfet gated by en holds it there more firmly, because the disabled follower still sinks a small
current that would pull X and C5 about 0.3 V low through the leak, and C5's recharge at enable would
then land on out. C5's open plates are held by the plate restore like the banks'.

<!-- results band-pass: made by doc/results.py, do not edit by hand -->
Over the four corners, from `signoff run signoff/bluebiquad.toml` on commit bbcd50f, with the conveyor extracted:

| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| centre before trim, code 0 |  | 1.073 | 1.365 | 1.75 | MHz |
| centre before trim, code 8 |  | 0.6895 | 0.8888 | 1.161 | MHz |
| centre before trim, code 15 |  | 0.5263 | 0.6825 | 0.899 | MHz |
| centre after trim | code from the production search | 0.99 | 1.022 | 1.022 | MHz |
| gain at the centre | trimmed | -0.4028 | -0.08556 | 0.2723 | dB |
| rejection at 10 kHz | below the gain at the centre | 33.83 | 34.53 | 34.53 | dB |
| rejection at 10 MHz | below the gain at the centre | 16.37 | 17.78 | 20.24 | dB |
| THD | 1 MHz, 100 mV peak, trimmed | 2.054 | 2.338 | 2.628 | % |
| output noise | 10 kHz to 2 MHz, tt and ss_hot | 101.6 | 101.6 | 123 | uVrms |
| output offset | mean -3 and +3 sigma of 30 samples, tt | -3.999 |  | 3.743 | mV |
| supply current | en high, tt | 220.4 | 220.4 | 220.4 | uA |
| enable time | en rising to within 1 mV | 2.324 | 2.324 | 2.903 | us |
| excursion above, after en rises |  | 19.65 | 34.5 | 46.44 | mV |
| excursion below, after en rises |  | -10.16 | -5.596 | -2.094 | mV |
| kick of the first code change | after a supply ramp, en high | 0.2501 | 0.2562 | 0.2676 | mV |
| phase margin | every loop at code 0, u2.xn at code 15 too | 66.92 |  | 80.29 | deg |
| gain margin | every loop at code 0, u2.xn at code 15 too | 15.53 |  | 24.82 | dB |
| capacitance of u2's x | as its z copy sees it, 1 MHz | 136.4 | 139.1 | 148.3 | fF |
| model centre error | codes 0, 8 and 15 | 0.7186 |  | 0.9614 | % |

Trim at each corner, from the variant's trim and model benches:

| corner | centre code 0 (MHz) | centre code 8 (MHz) | centre code 15 (MHz) | code chosen | trimmed centre (MHz) | model error at 0 / 8 / 15 (%) |
|---|---|---|---|---|---|---|
| tt | 1.3646 | 0.8888 | 0.6825 | 5 | 1.0223 | +0.85 / +0.83 / +0.81 |
| ss_cold | 1.2081 | 0.7609 | 0.5755 | 3 | 0.9900 | +0.94 / +0.92 / +0.91 |
| ss_hot | 1.0735 | 0.6895 | 0.5263 | 1 | 1.0036 | +0.95 / +0.96 / +0.96 |
| ff_cold | 1.7500 | 1.1609 | 0.8990 | 12 | 0.9949 | +0.78 / +0.76 / +0.72 |
<!-- end of results band-pass -->

![band-pass response at codes 0, 8 and 15](response_bp.png)

The distortion at the centre is above 1% at every corner. There the inverting follower carries the
whole of C5's current, about 6 uA peak for 100 mV from its 10 uA source, with a loop gain of about 6
at 1 MHz. Three changes of the filter around the conveyor did not bring it under 1%
(doc/failures.rst), and a fix needs more output current or more loop gain at 1 MHz in the conveyor.

## Layout

![dxccii layout](dxccii_layout.png)

The conveyor is drawn by layout/dxccii.py and measures 114.6 by 138.6 um (15,890 um2). Its DRC is clean
in both decks and its LVS matches circuits/dxccii.spice. X, Z and the sense ports leave on the left
edge, towards the resistors and banks, y, vcm and the bias lines on the top edge, and vdd and vss run as
rails along the top and bottom. The filter's resistors, capacitors, banks, bias and plate restore are
not drawn yet.

## Not met

Figures from `signoff run signoff/bluebiquad.toml` on commit bbcd50f, the run of the tables above.

- bank_step (at most 2%): the model's largest half step over the spread that the bank covers is 2.92%
  at tt, 3.14% at ss_cold, 2.93% at ss_hot and 2.85% at ff_cold, near code 0 at every corner. With one
  shared 4-bit code of equal capacitance steps over an RC spread of about 1.77 to 1 it cannot fall
  below about 2.5%; three changes within the bank were tried and none met it. The 5-bit code with the
  fine bit meets 2% (bank_step_fine, 1.42% to 1.57%).
- Supply rejection (a project row, at most -50 dB): -35.4 dB at 100 kHz and -32.5 dB at 1 MHz at
  ss_cold, -41.3 and -38.0 dB at tt. The input devices on each load mirror's diode side see the ripple
  on their drains, while the follower's output node is held by its nfet driver.
- Band-pass distortion (thd_bp, at most 1% at 1 MHz and 100 mV peak): 2.34% at tt, 2.16% at ss_cold,
  2.05% at ss_hot and 2.63% at ff_cold, set by the inverting follower's class-A output stage at the
  centre (band-pass section).
- Stretch rows: THD at 200 mV peak (1.4 to 4.3%), f0 with the code found at 27 C over temperature and
  supply (6.3 to 7.8% from 1 MHz), f0 with iref 20% low (-3.8% to -5.5%), the resetting sampler on out
  (-4.7 dB and +28.9% at tt), and the current-mode filter's f0 with 2 pF across its source in place of
  0.5 pF (-7.3% to -9.6%). These bound the conditions stated above.
