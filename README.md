# bluebiquad

bluebiquad is one channel of a trimmable second-order low-pass baseband filter for the I and Q paths of
a low-IF receiver, placed between the mixer and the ADC, in SKY130 at 1.8 V. Two dual-X second-generation
current conveyors (DXCCII) form two lossy integrators, each with a 20 kOhm res_high_po resistor and a MIM
capacitor, so that

    Vout/Vin = -G^2 / (sC + G)^2,   f0 = G / (2 pi C),   Q = 0.5

A 4-bit binary bank in each capacitor trims f0 to 1.00 MHz. f0 is the frequency where the phase has moved
90 degrees from its DC value of 180 degrees.

This is the first cut: every block is transistors at schematic level with junction areas and estimated
wire loads. The layout, the real-number model, the planted faults and the datasheet are not built yet
(see [Open items](#open-items)).

## Block diagram

```
 mixer model          dxccii xu1                         dxccii xu2
 --1 kOhm-- inp --> y          zp --> n1 ------------> y          zn --> out --> ADC (2 pF)
                    xp - R4 - vcm     |                 xn - R5 - vcm     |
                    xn - Rd1 - vcm    R2 || C2(trim)    xp - Rd2 - vcm    R3 || C3(trim)
                    zn - vcm          to vcm / vss      zp - vcm          to vcm / vss

 iref --> bias --> bsink, btail, bcas to each conveyor      trim3..trim0 --> both banks      en --> bias
```

The first stage uses the xp follower and its zp copy, the second the inverting xn follower and its zn
copy. Each unused X terminal drives a dummy 20 kOhm resistor to vcm, so no follower runs open.

| block | file | contents |
|---|---|---|
| dxccii | circuits/dxccii.spice | xp follower (nfet pair, pfet common-source output, nfet sink), xn follower (differential difference pairs with cascoded tails), zp and zn copies |
| bias | circuits/bias.spice | mirrors from iref to three lines a conveyor (sink, tail, cascode), enable switches and 2 MOhm pull-downs |
| trim_bank | circuits/trim_bank.spice | 15 unit cap_mim_m3_1 in binary groups, bottom plates switched to vss by nfets |
| bluebiquad | circuits/bluebiquad.spice | two conveyors, bias, six 20 kOhm resistors, fixed MIM capacitors and two banks |

## Results

Every figure below is from the schematic, simulated by `signoff run signoff/bluebiquad.toml` (the run
of `.ci/run`) on the circuits as committed. Corners: tt (1.80 V, 27 C), ss_cold (ss, 1.71 V, -20 C,
high R and C), ss_hot (ss, 1.71 V, 85 C, high R and C), ff_cold (ff, 1.89 V, -20 C, low R and C).

| row | limit | tt | ss_cold | ss_hot | ff_cold | status |
|---|---|---|---|---|---|---|
| f0_trimmed (MHz) | 0.96 to 1.04 | 0.989 | 1.021 | 0.986 | 1.001 | met |
| f0_trimmed_2pct (MHz, stretch) | 0.98 to 1.02 | 0.989 | 1.021 | 0.986 | 1.001 | missed at ss_cold |
| dc_gain (dB) | -0.5 to 0.5 | -0.090 | -0.082 | -0.092 | -0.091 | met |
| atten_10mhz (dB) | at least 35 | 39.5 | 39.0 | 40.2 | 39.0 | met |
| thd (%) | at most 1 | 0.33 | 0.46 | 0.29 | 0.41 | met |
| thd_0p3 (%, stretch) | at most 0.3 | 0.33 | 0.46 | 0.29 | 0.41 | missed at tt, ss_cold and ff_cold |
| noise (uVrms) | at most 150 | 105.6 | | 122.7 | | met |
| offset (mV, mean +- 3 sigma of 30) | -25 to 25 | -12.0 to 15.7 | | | | met |
| supply_current (uA) | at most 450 | 176.6 | | | | met |
| main_typical (dB) | -0.5 to 0.5 | -0.210 | | | | met |
| main (dB) | -0.5 to 0.5 | -0.210 | -0.267 | -0.234 | -0.197 | met |
| stability (deg, worst loop) | at least 60 | 69.8 | 67.7 | 72.7 | 67.6 | met |
| model_f0 (%) | -3 to 3 | | | | | not built |
| bank_step (%) | at most 2 | | | | | not built |
| x_node_cap (fF, project row) | at most 150 | 105 | 110 | 108 | 103 | met |
| dda_linearity (mV, project row) | at most 1 | 0.18 | 0.43 | 0.19 | 0.17 | met |

The specification holds f0_trimmed and atten_10mhz to extracted transistors, and they are met here
on the schematic only. The codes chosen by the production search were 6 (tt), 2 (ss_cold),
1 (ss_hot) and 13 (ff_cold). The untrimmed f0 runs from 1.042 MHz at code 0 to 0.565 MHz at code 15 at
ss_hot, and from 1.675 to 0.943 MHz at ff_cold.

Over 30 fixed-seed mismatch samples at tt (`make thd-mismatch` on commit 16f2f9f, kept out of CI) the
THD runs from 0.29% to 0.89%, with a median of 0.51%.

## Ports

SPICE order: `bluebiquad inp out vcm iref en trim3 trim2 trim1 trim0 vdd vss`.

| port | direction | function |
|---|---|---|
| inp | input | filter input, centred on vcm, 100 mV peak |
| out | output | high impedance (R3 with C3), drives the ADC sampling capacitance |
| vcm | input | mid-rail reference from a low-impedance source; the resistor currents return into it |
| iref | input | 10 uA sunk into an nfet diode |
| en | input | high enables; low opens every bias branch and pulls the lines to vss |
| trim3..trim0 | input | code 0 to 15 for both banks; a higher code adds capacitance and lowers f0 |
| vdd, vss | supply | 1.71 to 1.89 V, and ground |

## Benches

| bench | file | prints |
|---|---|---|
| ac | benches/ac.sp | dc_gain_db at code 6 |
| trim | benches/run.py trim | f0_mhz and atten_10m_db at the code of the production search, with the f0 of all 16 codes in its log |
| thd | benches/run.py thd | thd_pct, 100 kHz at 100 mV peak, at the code nearest 1 MHz found in the same run |
| noise | benches/run.py noise | vout_uvrms by .noise from 10 kHz to 2 MHz at the same kind of code, with the largest contributors |
| filter | benches/run.py filter | gain_db of a 50 mV 100 kHz tone with a 50 mV 10 MHz blocker, en rising from low |
| offset | benches/offset.sp | vout_mv after enable, 30 fixed-seed samples |
| supply | benches/supply.sp | idd_ua after enable, and idd_off_ua with en low |
| stability | benches/stability.sp, benches/margin.py | pm_deg of each of the four follower loops, from the closed-loop responses |
| cell | benches/cell.sp, benches/linearity.py | X-node capacitance, follower bandwidths, stage gains, inverting-follower linearity and tail headroom |

Every bench sits in the filter's application circuit (benches/fixture.spice): the mixer model behind
1 kOhm, the 2 pF ADC load, vcm behind 10 Ohm, iref from a pfet mirror and digital pins through 1 kOhm.
The measurement code (Fourier sums, f0, phase margin, trim search) is in measure/ with its tests in
tests/.

## Use

The project needs `signoff`, the sign-off command installed on the design machines, and ngspice with
the SKY130 kit under PDK_ROOT. Only a run whose last line reads SIGNOFF PASS is signed off; this first
cut ends in SIGNOFF OPEN, because of the open items below.

On a fresh machine these two commands do all the set-up. The first runs the filter at typical, the
second runs the tests:

    make typical
    make test

`make signoff` runs every check at every corner, as CI does. `make thd-mismatch` and `make cell-corners`
are runs kept out of CI; their results are recorded in doc/design_review.rst.

## Open items

signoff/pending lists what is not met or not built, with reasons. In short: the real-number model and
the rows that it measures (model_f0, bank_step), the drawn dxccii and the extracted rows, the three
planted faults, the datasheet, and the runs at the crossings of the corners. doc/failures.rst records
the failures met on the way and doc/design_review.rst the review findings with their status.
