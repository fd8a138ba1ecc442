# bluebiquad datasheet

bluebiquad is one channel of a second-order low-pass baseband filter for the I and Q paths of a low-IF
receiver, placed between the mixer and the ADC, in SKY130 at 1.8 V. Two dual-X second-generation
current conveyors (DXCCII) form two lossy integrators, each with a 20 kOhm res_high_po resistor and a
MIM capacitor, so that

    Vout/Vin = -G^2 / (sC + G)^2,   f0 = G / (2 pi C),   Q = 0.5

f0 is the frequency where the phase has moved 90 degrees from its DC value of 180 degrees. A binary
bank in each capacitor (four bits and a half-unit fine bit) trims f0 to 1.00 MHz. The filter has no
logic: the trim code and the enable are pins.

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
Over the corners tt, ss_cold, ss_hot and ff_cold, from `signoff run signoff/bluebiquad.toml` on commit 5835de3, with the conveyor extracted:

| parameter | conditions | min | typ | max | unit |
|---|---|---|---|---|---|
| f0 before trim, code 0 |  | 1.043 | 1.326 | 1.701 | MHz |
| f0 before trim, code 8 |  | 0.7054 | 0.9073 | 1.184 | MHz |
| f0 before trim, code 15 |  | 0.5503 | 0.7117 | 0.9365 | MHz |
| f0 after trim | code from the production search | 0.9844 | 0.9853 | 0.9959 | MHz |
| DC gain |  | -0.2133 | -0.2 | -0.1476 | dB |
| attenuation at 10 MHz | below the DC gain, trimmed | 39.31 | 40.27 | 41.34 | dB |
| THD | 100 kHz, 100 mV peak, trimmed | 0.1823 | 0.2506 | 0.2506 | % |
| THD under mismatch | as THD, 30 fixed-seed samples a corner | 0.1366 |  | 0.3759 | % |
| output noise | 10 kHz to 2 MHz, tt and ss_hot | 94.88 | 94.88 | 109.4 | uVrms |
| output offset | mean -3 and +3 sigma of 30 samples, tt | -5.359 |  | 10.49 | mV |
| supply current | en high, tt | 220.4 | 220.4 | 220.4 | uA |
| supply current, disabled | from 10 us after en falls | 0.496 | 0.5737 | 0.6396 | uA |
| phase margin | every follower loop | 68.66 |  | 83.07 | deg |
| gain margin | every follower loop | 14.15 |  | 24.57 | dB |
| enable time | en rising to within 1 mV | 2.377 | 2.604 | 2.875 | us |
| tone gain with a blocker | 50 mV at 100 kHz with 50 mV at 10 MHz | -0.2935 | -0.2773 | -0.2508 | dB |
| model f0 error | codes 0, 8 and 15 | 0.3317 |  | 0.7129 | % |

Resistor scale that each code covers in the model's production search, at each corner:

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

Trim at each corner:

| corner | f0 code 0 (MHz) | f0 code 8 (MHz) | f0 code 15 (MHz) | code chosen (model's) | trimmed f0 (MHz) | model error at 0 / 8 / 15 (%) | model f0 code 8, ideal followers (MHz) | half step (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.3258 | 0.9073 | 0.7117 | 6 (6) | 0.9853 | +0.63 / +0.41 / +0.33 | 1.0642 | 2.92 |
| ss_cold | 1.1739 | 0.7780 | 0.6010 | 3 (3) | 0.9863 | +0.55 / +0.39 / +0.35 | 0.8702 | 3.15 |
| ss_hot | 1.0431 | 0.7054 | 0.5503 | 1 (1) | 0.9844 | +0.58 / +0.40 / +0.35 | 0.8257 | 2.94 |
| ff_cold | 1.7013 | 1.1842 | 0.9365 | 13 (13) | 0.9959 | +0.71 / +0.45 / +0.34 | 1.4069 | 2.86 |

Enable and code changes:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| excursion above, after en rises (mV) | 5.083 | 8.725 | 6.543 | 3.892 |
| excursion below, after en rises (mV) | -8.85 | -8.226 | -13.04 | -9.545 |
| time to within 1 mV, after en rises (us) | 2.604 | 2.596 | 2.875 | 2.377 |
| floating msb plate before the first change (mV) | -0.4473 | -0.3972 | -0.4438 | -0.4525 |
| kick of the first code change after power-up (mV) | 0.2586 | 0.241 | 0.263 | 0.2475 |
| time to within 1 mV after it (us) | 0 | 0 | 0 | 0 |
| kick of a later change (mV) | 0.2931 | 0.2863 | 0.2916 | 0.3153 |

Receiver margins at each corner:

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
against its reference clock, and again when the temperature has moved.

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
so it moves f0 at a given code (the table gives the shift for 2 pF in place of 0.5 pF). The production
search trims a fixed source capacitance out with the rest of the spread, as long as the bank still
reaches 1.04 MHz at code 0 at ss_hot. The banks were sized with 0.5 pF, with a few percent of reach to
spare there, so the source's capacitance must not exceed about 0.5 pF. The noise row leaves out the
1 kOhm load's own thermal noise, which belongs to the next stage.

<!-- results current-mode: made by doc/results.py, do not edit by hand -->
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

Figures from `signoff run signoff/bluebiquad.toml` on commit 5835de3, the run of the tables above.

- bank_step (at most 2%): the model's largest half step over the spread that the bank covers is 2.92%
  at tt, 3.15% at ss_cold, 2.94% at ss_hot and 2.86% at ff_cold, near code 0 at every corner. With one
  shared 4-bit code of equal capacitance steps over an RC spread of about 1.77 to 1 it cannot fall
  below about 2.5%; three changes within the bank were tried and none met it.
- Supply rejection (a project row, at most -50 dB): -35.4 dB at 100 kHz and -32.5 dB at 1 MHz at
  ss_cold, -41.3 and -38.0 dB at tt. The input devices on each load mirror's diode side see the ripple
  on their drains, while the follower's output node is held by its nfet driver.
- Stretch rows: THD at 200 mV peak (1.4 to 4.3%), f0 with the code found at 27 C over temperature and
  supply (6.4 to 7.7% from 1 MHz), f0 with iref 20% low (-4.6% at tt, -5.5% at ss_hot), and the
  resetting sampler on out (-4.7 dB and +28.9% at tt). These bound the conditions stated above.
