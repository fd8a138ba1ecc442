Design failures
===============

Each entry is a failure met while the filter was built and drawn, with its cause and the fix. Figures come from
``signoff sim signoff/bluebiquad.toml BENCH --corner CORNER`` runs on the circuit of the time, or from
the conveyor alone on its own loads where that is said.

Follower loops near 40 degrees
------------------------------

With a 0.66 pF capacitor alone from each first-stage output to vdd, the conveyor alone on 20 kOhm loads
showed 47 degrees of phase margin in the xp loop and 38 degrees in the xn loop at tt, with crossovers near
37 MHz. The mirror pole and the X-node pole (20 kOhm with about 100 fF) both sit within a factor of two of
the crossover. The capacitor was raised to 1.6 pF and a 2.1 kOhm res_high_po was put in series with it,
which places a zero near 50 MHz. With the final circuit the stability bench reads 67.6 degrees or more
at every corner.

Trim range short at ss_hot
--------------------------

With the bank at 0.73 to 1.36 of the nominal node capacitance, code 0 gave 1.011 MHz at ss_hot, and
1.020 MHz once the fixed capacitors were trimmed to hit 0.73 exactly. The design review's run asks for
more than 1.04 MHz. The cause is the followers' phase lag, which a hand estimate of the RC product at
ss_hot puts at 5 to 7% of f0, against the 5% that the plan set aside. The bank was moved to 0.68 to 1.33, which gave 1.048 MHz at
ss_hot code 0 and 0.945 MHz at ff_cold code 15 on that circuit (1.042 and 0.943 MHz with the final one).
The price is a larger step at code 0.

Node capacitance 1.5% high at code 0
------------------------------------

An AC current injected into n1 read 5.896 pF at code 0 against 5.81 pF planned, while code 15 was on
target. The open switches and the bottom-plate wiring add about 90 fF that the first sizing left out.
The unit and the fixed capacitors were resized from the injected-current reading, which now gives
5.41 pF and 10.59 pF at codes 0 and 15.

Second harmonic from the inverting follower's tails
---------------------------------------------------

The first thd run read 1.29% at tt. The harmonics of each node showed 0.10% at xp1 and 1.28% of second
harmonic at xn2. The two differential pairs of the inverting follower have common modes that move apart
by the signal, so their tail voltages swing by about 50 mV in opposite directions, and a 40/2 tail
modulates its current by about 1% over that swing. With ideal tails in place of the devices the second
harmonic fell to 0.03%, which confirmed the cause. Each tail got a wide cascode on a third bias line.

Cascode in triode at ss_cold
----------------------------

The first cascode bias diode (2/4) set the cascode gate at 0.86 V at ss_cold, which left the cascode
about 50 mV across it at rest, and thd read 0.51%. A 4/4 diode lowers the line by about 90 mV, and thd
read 0.27% at ss_cold on that circuit.

Offset from the copy transistors
--------------------------------

The offset bench gave 24.2 mV (mean plus three sigma of 30 samples) with 40/1 pfet output devices,
just inside the 25 mV limit. Probing each sample split the offset into the xp follower (1.7 mV sigma),
the zp copy (4.9 mV), the inverting follower (2.7 mV) and the zn copy (4.0 mV). The pfet output and copy
devices were made 40/2, which brought the bench to 16.2 mV.

Distortion under mismatch
-------------------------

``make thd-mismatch`` (30 fixed-seed samples at tt, on commit ba41b91) gave THD from 0.37% to 4.41%, with a
sigma of 1.01%. 17 of the 30 samples were above 1%. The inverting follower's pairs sit in weak inversion,
where a pair is linear over about 35 mV, and each takes the whole 100 mV. The plan's overdrive of 0.15 V
does not fit the headroom at ss_cold.

Three attempts with degenerated pairs, each device on its own cascoded tail, were simulated and set
aside:

#. 5 uA a device with 40 kOhm between the sources: the inverting follower's bandwidth fell from 25 to
   6 MHz. With its capacitor cut to 0.3 pF, THD over the 30 samples fell to 0.08% to 0.43%, but code 0
   at ss_hot still fell from 1.048 to 1.025 MHz.
#. 10 uA a device with 20 kOhm and recompensated loops: the noise bench read 151.8 uVrms at ss_hot,
   above the 150 uVrms limit, because the split tails' noise reaches the input through the resistor,
   and thd read 0.86% at ss_cold.
#. As the second, with 20/2 pfet loads to lower their noise: 148.9 uVrms at ss_hot, but the lower drain
   voltage squeezed the cascodes and thd read 1.53% at ss_cold.

The cause was then found in sample 10 (4.41%). The pairs run there with a static current imbalance,
set mostly by the pfet load mirror (1.9% between its two sides) and the tails. Each pair then sits off
the centre of its compressed curve, and the loop's correction is no longer odd. With ideal and equal
tail currents the sample read 0.9% of second harmonic. Tails of 200/10 alone left 17 samples above 1%,
which showed the load mirror to be the larger term.

The fix degenerates the load mirror. With 10 kOhm in each pfet source, 4 samples stayed above 1%
(1.15% at most), and thd at ss_cold improved to 0.35%. 20 kOhm took too much headroom (16.8% at
ss_cold), and 14 kOhm left 0.84% at ss_cold. Tails of 160/8 brought the count to 3. Loads of 60/1.5 in
place of 40/1 brought it to none, but cut the xn loop's margin to 61 degrees at ss_cold, so its
compensation became 1.8 pF with 2.6 kOhm. ``make thd-mismatch`` on commit 16f2f9f gives 0.29% to
0.89%, with a median of 0.51%.

Gain margin of the xp loops under 10 dB
---------------------------------------

The first loop-break bench (double injection at each follower's sense gate, on commit ef6f933 before its
fix) read 9.56 dB of gain margin on the xp loop at ss_cold. The closed-loop inference of the earlier
stability bench could not see it, because the feedback enters the diode side of the load mirror and
the mirror pole drops out of that estimate. The 2.1 kOhm resistor in series with the 1.6 pF capacitor
put its zero near 47 MHz, which holds the loop gain up past the phase crossover. The resistor was cut
to 1.4 kOhm (zero near 70 MHz). The schematic run of the design review (commit 8f2155d)
reads 10.81 dB or more at ss_cold.

Distortion under mismatch at ss_cold
------------------------------------

The locked row thd_mismatch holds each of 30 fixed-seed samples to 1% at every corner. On commit
8bbf685, 8 of the 120 samples missed, the worst 1.31% at ss_cold (sample 18) and 1.16% at ff_cold. At
ss_cold the inverting follower stayed within 1% of its slope only from about -90 to +73 mV, so a pair
or load mismatch moved the 100 mV peak into its compression. These attempts were simulated on the way:

#. The 240/1.5 loads with the 20/1 pairs: thd at ff_cold read 0.32% with no mismatch, mostly third
   harmonic from pairs in weak inversion.
#. 17.5 kOhm source resistors in the loads: the larger drop pinched the pairs' drains at ss_cold.
#. The wide loads with the 1.8 pF compensation kept: ss_hot code 0 fell below 1.04 MHz, and the
   capacitor's current raised the third harmonic.

The fix keeps the 10/1 pairs, which run nearer moderate inversion and have a wider linear range, the
240/1.5 loads with 13.5 kOhm in each source, and 1.0 pF with 6.5 kOhm for the inverting follower's
compensation. The bias diodes of the cascode lines went from 4/4 to 5/4 to split the ss_cold headroom
between tails and cascodes. On commit 8f2155d, ``signoff sim signoff/bluebiquad.toml thd --corner
ss_cold --samples 30 --schematic`` read 0.23% to 0.39%, and the same run at ff_cold 0.27% to 0.48%.
With the extracted conveyor in both positions, ``signoff sim signoff/bluebiquad.toml thd --corner
ss_cold --samples 30`` read 0.27% to 0.64%, the worst at sample 11.

Trim range short at ss_hot with the extracted conveyor
------------------------------------------------------

The first extracted runs of the trim bench gave 1.035 MHz at ss_hot code 0, below the 1.04 MHz that
the design review asks for, and 0.937 MHz at ff_cold code 15. The extracted Z node carries about
105 fF more than the schematic with its wiring estimates. Each fixed capacitor was made 105 fF smaller
(xc2 50.15 um and xc3 39.36 um square), which gave 1.053 MHz at ss_hot code 0 and 0.945 MHz at ff_cold
code 15, both extracted.

f0 read from the phase at 10 kHz
--------------------------------

The trim bench's sweep starts at 10 kHz, and f0 was taken where the phase had moved 90 degrees from its
value there. A two-pole filter has already lagged 1.15 degrees at 10 kHz with f0 near 1 MHz, so every
f0 read 1.3 to 3.4% high (2.0% at tt code 8). The first model bench showed it: the model, which counts
from DC, read 0.8 to 2.3% below the transistors at tt. The code tables of the signoff run on commit
88050a4 then gave 1.036 MHz, not 1.053 MHz, at ss_hot code 0. The measurement now takes the DC phase as
the multiple of 180 degrees nearest the lowest frequency's, and a test holds a sweep from 10 kHz to
0.1%. The fixed capacitors were made about 130 fF smaller (xc 49.5 um and 38.53 um square), which put
ss_hot code 0 at 1.060 MHz and ff_cold code 15 at 0.938 MHz in the trim bench. The model then agreed
with the transistors within 0.5% at tt.

Kick of the first code change after power-up
--------------------------------------------

While the supply ramps with en high, each open bank switch leaves its bottom plate floating, and it
follows the top plate up to about 0.85 to 0.88 V. The code_change bench switched trim3 on 30 us after
the ramp and read a kick of about -0.3 V at the output, settling in 1.2 to 1.5 us at tt and ss_cold
(plate 885 and 843 mV). The design review had expected about 40 mV, which is the rebound that follows.
A bleed resistor from each plate to vss, 100 MOhm a unit, was simulated in a scratch copy with ideal
resistors: the kick fell only to -0.12 V, because the plates keep about 41% of their charge after
30 us. By a first-order estimate a bleed fast enough to matter would add about 0.4 pF a bank at
100 kHz. In res_high_po the 100 MOhm bleeds would take about twice the conveyor's area, and with the
kit's resistor model the open bank read 1279 fF at 1 MHz at tt in place of 103 fF. The bleed was set
aside, and the datasheet asked for every bit to be switched on once after power-up. The entries
below end in the fix: leak transistors on the plates, switched on by a replica loop
(circuits/plate_restore.spice) only while vcm moves.

Static plate leaks load the nodes in band
-----------------------------------------

A leak that clears an open plate within the 30 us of the code_change bench is a conductance of about
C/tau across the node above 1/(2 pi tau), and the slow corners trim to low codes, where most of the bank
is open. Ideal resistors of tau/C from each plate to vss, in a scratch copy of the bank, gave at ss_cold
on the schematic:

.. list-table::
   :header-rows: 1

   * - tau
     - first kick
     - filter bench gain at 100 kHz
   * - none
     - -303.7 mV
     - -0.268 dB
   * - 5 us
     - -0.78 mV
     - -0.559 dB
   * - 10 us
     - -15.3 mV
     - -0.421 dB

At code 3 twelve of the fifteen units are open, about 2% of G in each stage at tau = 5 us. Any fixed
path that clears a plate in a time t loads the node by at least the open capacitance over t, so no
sizing of a fixed leak meets both the kick and the main row, and a MOS leak would add distortion of its
own. The leaks were therefore made switches that conduct only during start-up.

Plates released during the enable excursion
-------------------------------------------

The first restore loop had a one-unit replica tied straight to vcm and a single-stage comparator with
a 2 MOhm pull-down as its load. The code_change bench read +4.1 mV at tt on the schematic, with the open
msb plates at -11.6 mV in the out bank and +15.3 mV in the n1 bank just before the change. The loop let
go as soon as vcm stopped, while the nodes were still in the excursion that follows the bias coming up
(out about 30 mV from its final value at the end of the ramp), so each plate kept the node's later
movement. The stage's gain of about 14 also left restore at 0.27 to 0.38 V for more than 100 us, where
the msb leak of that version (6.72/1) alone conducts about 0.45 uS at tt. The replica's top now charges
through a resistor, which holds the loop for several microseconds after vcm stops, and a second stage
takes restore to a few millivolts once the replica falls below its threshold.

Restore loop under a slow supply ramp
-------------------------------------

A 1 ms supply ramp, in a scratch copy of the code_change bench with the change 30 us after the ramp,
makes the loop regulate the replica in weak inversion. With the replica's leak a single 0.42/16 device,
the open plates ended at +11.6 mV at ss_hot and the kick read -4.2 mV: the long gate's lower threshold
left a ratio of about 4 between bank and replica where 32 was drawn. The replica leak is now a stack of
eight devices with the msb leak's 0.25 um gate. The comparator could then settle with the replica at
its threshold and restore near 0.2 V (ss_hot, 30 us after a 10 us ramp), so a 1.5 um square capacitor
from restore to the replica kicks it a few millivolts down as restore falls. The replica was doubled to
eight units, which keeps that kick, and with it the plates' rise between restore pulses, small.
On the schematic the code_change bench now reads 0.21 to 0.23 mV at the four corners, and 0.20 to
0.24 mV over 30 mismatch samples at each. The 1 ms ramp gives -0.27 to -0.80 mV, and 1 us and 100 us
ramps, and en rising 50 us after a 10 us ramp, give 0.20 to 0.23 mV.

Mismatch samples redrawn by new devices
---------------------------------------

The first restore loop took its tail current from a new line at the end of the bias cell. Every
mismatch sample then changed, because ngspice draws mismatch in netlist order and the new devices came
ahead of the conveyors. On the schematic the offset bench at tt moved from -14.06 and +16.28 mV to -13.40
and +14.02 mV (mean less and plus three sigma), and thd at ff_cold from 0.274 to 0.481% to 0.261 to
0.697%, while the runs without mismatch agreed to the fourth digit. The tail mirrored an existing
line of the conveyor of the time (now u1's xp tail line, btailp1), and plate_restore is the last instance of bluebiquad_core, so the conveyors and resistors draw the samples
that they drew before and both benches repeat their earlier figures. A device added ahead of the
conveyors, in the bias cell as well, redraws every mismatch row.

Hand runs with another start-up file
------------------------------------

A deck copied out of a signoff run and run by hand gave a different mismatch sample from the one that
signoff had simulated (1.4% against 4.4% THD), because ngspice read no start-up file and so did not use
the kit's ``ngbehavior=hsa``. Hand runs of a signoff deck must set SPICE_USERINIT_DIR to the run's
``spice`` folder.

Output stages that set the noise floor
--------------------------------------

The conveyor of commit 7e5f5dc read 131.3 uVrms at ss_hot. Its largest contributors were the pfet
output devices and their copies (40/2 at 10 uA, near weak inversion, about 147 uS each at ss_cold),
the nfet sinks, and the inverting follower's four 10/1 input devices. A pfet output device can't run
at a larger overdrive, because its gate is the first stage's output, which must stay above the input
pair's tail at ss_cold. The output stage was turned over: an nfet driver on the first stage's output
with a pfet current source above it, whose gate is a bias line and can take 0.4 to 0.5 V of overdrive.

A single-device probe at ss_hot (10 uA, noise averaged over 100 kHz to 2 MHz, schematic) showed why
the first try did not help. The kit's nfet_01v8 makes about 2.3 times its transconductance in
equivalent noise conductance, the pfet_01v8 about 0.9 times. With 8/8 nfet drivers the filter read
136.7 uVrms. Drivers of W/L near 0.4 and pfet sources of W/L near 1.25 brought it to 111.6 uVrms.
These runs were ``signoff sim signoff/bluebiquad.toml noise --corner ss_hot --schematic`` on working
trees between commits 4ad91e7 and 2aa8e07, which were not committed.

Input pair on X
---------------

An 80/2 xp input pair, tried for its lower flicker noise and gate voltage, left the xp loops with
19 degrees of phase margin at ss_cold. In the closed loop its gate capacitance is bootstrapped, but at
the loop break the pair is driven differentially, so half of it loads X and puts a pole near
20 MHz. The pair went back to W = 20 um a device, and later to 40/1 at twice the tail current.

Long drivers and the compensation zero
--------------------------------------

Drivers of 4.5/12 in place of 3/8, for half the flicker noise, lowered the frequency of -180 degrees
from about 75 MHz to 48 MHz and the xp loops' gain margin to 7.7 dB at ss_cold, even with the MIM
capacitor made smaller by the added gate area. The gate capacitance sits on the first stage's output
with no series resistor, so the resistor and MIM capacitor's zero acts over a smaller share of the
node. The drivers stay 3/8.

Driver headroom at ss_hot
-------------------------

With 2/8 drivers the inverting follower's deviation from a straight line read 2.37 mV at ss_hot, over
the 1 mV row, and nearly all of it at the negative peak of xn. There the driver sinks 15 uA, and at
ss_hot a W/L of 0.25 needs about 0.73 V of drain voltage where 0.755 V is left. W/L of 0.375 (3/8)
brought the deviation to 0.44 mV.

Distortion from the compensation current
----------------------------------------

With the drivers at a larger overdrive, the first stage's output swings about 140 mV for 5 uA of X
current, and that swing carries the driver's square-law harmonics. The inverting follower's pairs
must supply the compensation capacitor's current at those harmonics, so its distortion grows with the
capacitor. 1.57 pF on the inverting follower gave 0.51% THD at ff_cold, and 0.48 pF gave 0.28%, with
too little phase margin. The loads of the inverting follower set its mirror pole and so the smallest
capacitor: 120/1.5 loads allowed less capacitance but left the pairs' drains about 0.1 V of room at
ss_cold, and THD there rose to 0.72%. Loads of 240/1 (a shorter channel, so a lower gate voltage and
less capacitance than 240/1.5), 1.06 pF with 7.4 kOhm, and the inverting follower of u2 at about
27 uA a pair (its tail line of its own) gave 0.20% at ss_cold, 70.6 degrees and 13.0 dB, and
108.6 uVrms at ss_hot, in schematic runs on the tree of commit f894c3d.

Wider inverting-follower pairs
------------------------------

16/2 and 20/2 pairs in place of 14/2 lowered the noise (to 106.5 uVrms with 20/2) but raised THD at
ss_cold from 0.29% to 0.37% and 0.48%. Wider pairs sit deeper in weak inversion, where each pair is
linear over a narrower range. The pairs stay 14/2.
Output pulled down while disabled
---------------------------------

With en low, the bias network of commit 2aa8e07 pulled every line to vss, so each conveyor had its
sources and its tails off. The first-stage outputs then floated up to 0.8 to 1.3 V on their pfet leakage
and turned the nfet drivers on, and each X and Z node sank current from vcm through its 20 kOhm
resistor. An operating point with en low on that commit put the output 73 mV below vcm at tt, 419 mV at
ss_cold and 512 mV at ff_cold, with vcm supplying 34, 162 and 256 uA. The enable bench reads its
excursion from the rise of en, which starts at that level: -76.3 mV at tt and -423.3 mV at ss_cold
(schematic runs). The bias network now leaves a trickle of about 1/800 of each line's current while en
is low and holds only the source lines at vdd. Each follower then keeps its X at vcm with its driver
off, and the disabled output sits 3 to 10 mV below vcm, with 1.6 to 6.4 uA from vcm. The enable bench
reads +2.8 to +6.8 mV and -7.9 to -13.5 mV over the four corners. The trickle costs 0.11 to 0.21 uA of
supply current while disabled.

Disabled current read from trapezoidal ringing
----------------------------------------------

The supply bench took the largest point of the supply current from 10 us after en falls. On commit
2aa8e07 that current alternates from one time point to the next by about 0.58 uA at ff_cold, which is
the trapezoidal rule ringing in the capacitive currents of the vdd source, not a current of the circuit.
The bench read 0.29 to 0.68 uA over the four corners on the schematic, while averages over 1 us read
0.03 to 0.09 uA. The bench now takes the largest of eleven 1 us averages over the same 11 us. With the
trickle above, the schematic reads 0.48 to 0.62 uA, highest at ss_hot, almost all of it the tail lines
still discharging through their diodes.

No operating point with a 0.42/20 trickle device
------------------------------------------------

The first trickle copy was one nfet_01v8 of 0.42/20. At ss_cold and ss_hot the filter had no operating
point, and a DC sweep of that device alone at ss_cold failed at every drain voltage, while 0.42/16 and
0.55/20 simulated. A variant that did converge at ss_cold found 40 uA through it, the pfet master's gate
at 77 mV and 1.06 mA of supply current. The trickle is now three 0.42/16 devices in series.

Bias noise with a wide reference and tail-line feeds
----------------------------------------------------

The first network fed each source line's pfet diode from an nfet copy of a tail line, from an 80/2
reference without degeneration. The noise bench at ss_hot read 111.73 uVrms on the schematic against
110.34 uVrms on commit 2aa8e07, and the bias devices made 21.6 uVrms of it, most through the source
lines: the main copy (11.1), the tail line diodes that fed them (8.3 and 6.2) and the feeds themselves
(7.4 and 7.1). The source lines are now fed from the reference itself, and the reference and its copies
carry about 0.3 V of res_high_po degeneration. The bench reads 110.33 uVrms, with 10.8 uVrms from the
bias.

Inverting follower's margin with a higher cascode line
------------------------------------------------------

With a 1.25/4 cascode diode at 1 uA on bcas2, the stability bench read 69.8 degrees and 12.5 dB on the
u2 xn loop at ss_cold on the schematic, against 72.3 degrees and 13.4 dB on commit 2aa8e07, and the
tails' drains sat at 108 mV. Grounding the source, tail or cascode line with an ideal 1 uF capacitor in
a probe copy changed little, so the line impedances were not the cause. A 1.7/4 diode lowers the tails'
drains to 85 mV at ss_cold and gives 70.9 degrees and 13.5 dB. The 2.0/4 diode of bcas1 puts position
1's tails at 107 mV.

Supply rejection held by the followers
--------------------------------------

The psrr row asks for -50 dB at 100 kHz and 1 MHz. On commit 2aa8e07 the psrr bench read -37.6 and -33.8
dB at ss_cold (code 2), and bsrc1 followed only about 66% of the ripple on vdd at 100 kHz. Three
attempts were simulated, all on the schematic at ss_cold:

#. Each source line's pfet diode fed through a level-shifting nfet follower, so that its feed copy has
   several hundred mV. bsrc1 then differed from vdd by -21.6 dB of the ripple at 100 kHz and -11.8 dB at
   1 MHz, and the psrr bench read -38.0 and -34.3 dB.
#. The follower in its own p-well with its body on the line, which raises its gain from about 0.8, and
   the feed from the reference: -35 dB (bsrc1) and -45 dB (bsrc2) at 100 kHz, -16 and -28 dB at 1 MHz.
   The psrr bench reads -36.0 and -33.3 dB. A 1 to 4 pF capacitor from each source line to vdd gave
   -33.1 to -33.3 dB at 1 MHz.
#. In a probe copy of the filter at code 3, every bias line held quiet by an ideal 1 uF capacitor to vdd
   or vss: -35.8 dB at 100 kHz against -36.0 dB without them, and -35.5 dB against -33.5 dB at 1 MHz.
   Ideal sources in place of the first network's lines, at its operating point, read -37.3 dB from 1 kHz
   to 100 kHz.

The ripple at 100 kHz is the followers' own: with quiet bias lines xn2 moves by -35.8 dB and xp1 by
-40.4 dB of the ripple, flat from 1 kHz, and the figure moves by about 1.5 dB with the inverting
follower's cascode bias. Only the 1 MHz figure depends on the bias, by about 2 dB. The row stays missed,
and a fix belongs to the conveyor's first stages.

Inverting-follower tails at the edge of saturation, extracted
-------------------------------------------------------------

u2's inverting-follower tails at 27 uA each, in place of 23 uA, gave 0.20% THD at ss_cold on the
schematic but 0.58% with the drawn conveyor extracted, almost all second harmonic at xn2, with the
deviation from a straight line at 0.84 mV against 0.28 mV on the schematic and 150 mV peak reading
1.38%. The tails sat at 79 mV against a saturation voltage of 71 mV and the cascodes at 70 mV against
60 mV, so the drawn cell's small differences moved them out of saturation. At 23 uA the extracted run
reads 0.20%, 0.25 mV and 0.72% at ss_cold, and 109.4 uVrms of noise at ss_hot (signoff sim runs on
the tree of the merge of the plate restore, extracted conveyor).

Supply rejection set by the first stages
----------------------------------------

With the bias lines held quiet, ripple on vdd still reaches out at about -36 dB at ss_cold, flat from
1 kHz. A probe with the load mirrors' supply split from the rest showed the cause: the mirror's diode
node follows vdd, so the input devices whose drains sit on it see the ripple on their drain voltage,
while the output node is held by the nfet driver's gate. At ss_cold those devices have about 0.2 V
across them and an output conductance of about 3 uS, three times that of the devices on the output
side. The output stage of the first conveyor had its gate referred to vdd, which kept both sides alike.
Three attempts on the conveyor, all at ss_cold on the schematic at code 3:

#. Input pairs at twice their channel length (40/2 and 14/4): -36.1 dB at 100 kHz and -33.1 dB at
   1 MHz, against -34.4 and -32.2 dB.
#. In a scratch copy with ideal controlled sources, a cascode on every input device with its gate a
   fixed step above its own tail, and each load diode's gate shifted 0.75 V below its drain so that the
   cascodes have room: -72.8 dB at 1 kHz, -55.6 dB at 100 kHz and -41.0 dB at 1 MHz. The 1 MHz figure
   is held by the followers' loop gain there, which leaves the ripple of the pfet sources.
#. The same in transistors: cascodes gated by a small nfet diode on each tail node, fed from the
   source line, and a level-shifting nfet follower with a sink on each load diode. -54.3 dB at 100 kHz
   and -40.0 dB at 1 MHz, but the inverting follower's diode loop rang through the follower and the
   loops lost their margin (-48 degrees at ss_cold before recompensation), and with a DC loop gain near
   80 dB the loop-break bench's double injection no longer resolves the loop gain at its lowest
   frequencies. This was set aside.

The psrr row stays open. A fix needs both the cascoded first stages and more loop gain at 1 MHz.

Current-mode second stage slow on its own bias lines
----------------------------------------------------

In the current-mode filter u2 uses its xp follower, which the voltage-mode filter leaves as a dummy on
u2's bias lines with a 9 uA tail. The model bench measured that follower's pole at 5.3 MHz at tt,
4.1 MHz at ss_hot and 6.6 MHz at ff_cold, against 11.7, 9.0 and 14.2 MHz for u1's. Its lag at
1 MHz moved f0 down by about 10%, and by more at ss_hot than at ff_cold. With a 45.68 um fixed input
capacitor, code 0 gave 0.912 MHz at ss_hot and code 15 0.879 MHz at ff_cold, a ratio of 1.038 where
covering the spread needs 1.04/0.96 = 1.083, and the input capacitor is the only fixed part of the
variant's own. u2 was moved onto u1's bias lines (18.7 uA xp tail, 13 uA sources), which gives it
u1's follower in the same loads: 1.015 and 0.938 MHz, a ratio of 1.082. The fixed input capacitor
was then reduced to 43.9 um (1.043 MHz at ss_hot code 0) and 43.7 um, which gives 1.046 and
0.953 MHz. All figures are from signoff sim model_cm and trim_cm runs with the conveyor extracted,
before the variant's first commit.

Band-pass centre out of the banks' reach with three poles
---------------------------------------------------------

The band-pass was first built with n1 as in the low-pass filter (R2 with capacitor_n1), out with
capacitor_out, u2's inverting follower into a 10 kOhm series resistor and C5 of about twice a node
(two banks and a 69.4 um fixed MIM). The n1 pole, the out pole and the pole of Rs with C5 all sit near
the centre, so the phase reaches 90 degrees near 0.58 of G/C, and the trim bench read 0.658 MHz at
ss_hot and 0.844 MHz at tt at code 0, with -2.1 and -2.2 dB at the centre (trim_bp, extracted
conveyor, the tree of commit 2533505 with capacitor_n1 added on n1 and C5's fixed part at 69.4 um).
No sizing of the 0.35 pF banks reaches
1 MHz there: a node small enough for the centre makes the first step near 15%. n1 now carries no
capacitor, so u1 buffers the input, and Rs with C5 takes the place of the n1 pole. With Rs C5 equal
to R3 C3 and C5 twice C3, the response is a double pole at G/C3 with unit gain.

Band-pass gain, trim range and the inverting follower's margin
--------------------------------------------------------------

Into Rs and C5 the inverting follower's output impedance rises with frequency like an inductance
(0.26 mH at tt from the conveyor's x-port run), so its x to y gain peaks 7% at 1 MHz, the centre
falls and the gain rises, more at low codes. Each sizing below is from trim_bp and stability_bp on
the extracted conveyor, on the tree of commit 2533505 with the sizes named (the second is that commit,
the last c60a9ab); the margin is u2's xn loop at code 0, ff_cold, where C5 is smallest.

#. Rs 10 kOhm, C5 fixed part 69.4 um, capacitor_out: 65.97 degrees, but code 0 at ss_hot read
   0.997 MHz against the 1.04 MHz of the bank check, and the centre gain +0.76 dB at ss_hot.
#. C5 fixed part 64.0 um: code 0 at ss_hot 1.070 MHz and the centre gain +0.13 to -0.10 dB at the
   trimmed codes, but 63.54 degrees.
#. Rs 12 kOhm, so that Rs C5 holds at the smaller C5, and out on its own fixed part of 31.2 um to
   keep the centre: 66.33 degrees and code 0 at ss_hot at 1.071 MHz, but -0.61 dB at ff_cold.
#. C5 65.6 um and out 29.1 um, as built: 66.92 degrees, code 0 at ss_hot 1.074 MHz, code 15 at
   ff_cold 0.899 MHz, and centre gains of +0.27 (ss_hot) to -0.40 dB (ff_cold). The spread comes
   from the 2 pF ADC load, which does not follow the MIM corners, and from the follower's peaking.

Band-pass distortion at the centre
----------------------------------

thd_bp reads 2.34% at tt (1 MHz, 100 mV peak, extracted conveyor, commit c60a9ab), almost all second and
third harmonic from u2's xn follower. A scratch deck of the same circuit printing each node's harmonics
read 2.19% and 1.78% at xn2 against 0.53% and 0.11% at n1. At the
centre the follower must carry out's whole current, about 6 uA peak from a 10 uA source, and its loop
gain at 1 MHz is near 6, so the output stage's distortion is little reduced. Three attempts, all at tt
on the same tree:

#. R4 and R2 of u1 at 40 kOhm (two in series) to halve u1's current: n1 fell to 0.18% but out
   stayed at 1.96% and 1.27%.
#. The load shared with u1's inverting follower, each driving half of C5 behind 24 kOhm with both
   zn copies into out: xn2 fell to 0.78% and 0.79%, but u1's follower, on 9 uA tails, gave 1.63%
   and 3.34%, out 1.04% and 1.54%, and the rejection at 10 kHz fell to 30.8 dB.
#. C5 driven by u2's xp follower and its zp copy: 3.44% and 0.52% at out.

The row stays missed. A fix needs more loop gain at 1 MHz or more output current in u2's followers,
which are the conveyor's and the bias network's.

Band-pass output excursion at enable
------------------------------------

While en is low the inverting follower's driver gate cannot fall below its tail node, about 0.53 V at
ss_hot, so the driver sinks about 0.12 uA. In the low-pass filter R5 supplies it with 2 mV of drop; in
the band-pass only the 2.5 MOhm leak on C5's top plate does, so x and C5 sit 0.29 V below vcm, and at
enable C5's recharge is copied onto out: +198.7 mV at ss_hot, +93.7 mV at tt (enable_bp, extracted
conveyor, commit c60a9ab). Three attempts at ss_hot:

#. C5 driven by u2's xp follower: x sat 0.17 V low and the excursion was +186.6 mV.
#. The leak at 1.25 MOhm (1.06 MOhm at ff_cold): +123.6 mV, with the rejection at 10 kHz at 32.3 dB
   at ff_cold and 32.4 dB at ss_hot. It is below the 2 MOhm that bounds the leak-through, so it
   was not kept.

#. A pfet from C5's top plate to vcm, gated by en and with its body on vcm in its own n-well, which
   holds C5 at vcm while en is low and is off while en is high. With the 2.5 MOhm leak kept, the
   enable_bp bench read +46.4 mV at ss_hot, +34.5 mV at tt, +19.6 mV at ss_cold and +27.5 mV at
   ff_cold, and trim_bp at ff_cold read the same centre, gain and rejection as before (signoff sim,
   extracted conveyor, on the tree of commit eae8772). This was kept.

Variant models built against the older bank function
----------------------------------------------------

The current-mode and band-pass models were written beside the fine bit's change to the low-pass model,
which gave the bank function the fine bit's weight and state as new arguments in the middle of its
list. Their calls with the old three arguments no longer compiled, and the CI run on commit a3d1b0c
read model_f0_cm and model_f0_bp as not measured at every corner. The fine bit's arguments now follow
the code, with defaults for a bank without it, and all three models build.
