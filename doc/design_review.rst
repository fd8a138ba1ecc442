Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and
again later by a second review of the plan. Both worked by hand from the kit's model files. The table
keeps each finding with its failing case, its severity, the fix that was built or the reason for none,
and the bench or run that covers it. DR1 to DR8 come from the first review and DR9 and DR10 from the
second. L1 to L6 come from the review of the first cut, which simulated the whole filter at the four
corners, R1 to R8 from the review of the drawn filter, and M1 to M5 from the review of the plan beyond
the specification. R9 to R16 come from a review of the receiver margins as built, by a reviewer who had
no part in that work and was given the specification, the plan and a description of its three changes
to the architecture (the conveyor's output stage, the bias network and the plate restore). It worked
on the tree of commit abed823, by hand calculation from the kit's model files and by scratch benches
of its own, which are not kept in the project. V9 comes from the review of the margins and the
variants.

Figures named "margins run" come from ``signoff run signoff/bluebiquad.toml`` in ``.ci/run`` on a clean
clone of commit 5835de3, at the four corners tt, ss_cold, ss_hot and ff_cold, with the redrawn conveyor
extracted in both positions and bias, banks and plate restore as schematics. Figures named "review run"
come from the scratch benches of the margins review on commit abed823, whose circuits and benches are
those of 5835de3. Figures named "variants run" come from ``signoff run signoff/bluebiquad.toml`` in
``.ci/run`` on a clean clone of commit a3d1b0c, which added the fine bit and the current-mode and
band-pass filters. The CI runs on commits 6eac9d8 and bbcd50f, after changes to the models, the
benches' Python and the netlists' structure only, read the same transistor figures, and add the
variants' model rows, whose models did not build in the first run (doc/failures.rst). Figures named ``make crossings``
come from that target on commit 1b29e40. Figures of the earlier circuits keep the commits named in
their rows and in doc/failures.rst.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 30 33

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A Miller capacitor across the output device puts about 0.6 pF on X. Its current is copied to Z,
       which gives a zero near 13 MHz in each stage, raises f0 and costs attenuation at 10 MHz.
     - high
     - Each follower is compensated at its first-stage output by a MIM capacitor to vss, the nfet
       drivers' source rail, in series with a res_high_po resistor (1.8 pF with 1.4 kOhm on the xp side,
       1.06 pF with 7.4 kOhm on the xn side). X carries only device, resistor and route capacitance.
       Each unused X drives a dummy 20 kOhm to vcm.
     - cell bench, row x_node_cap (at most 150 fF, with the 15 fF route estimate on every X net): 128.7
       to 137.3 fF (margins run). stability bench: 68.7 degrees worst. trim bench: ss_hot code 0 at
       1.043 MHz, ff_cold code 15 at 0.937 MHz. Attenuation at 10 MHz 39.3 dB worst.
   * - DR2
     - The inverting follower's pairs each take the whole 100 mV. Their common modes and tail voltages
       move apart by the signal, which gives 0.75 to 1.6% of THD at ss_cold with plain tails.
     - high
     - Pairs in isolated p-wells with their bodies tied to their tails. Each tail is cascoded, on tail
       and cascode lines of the conveyor's own position. The pairs are 14/2, in moderate inversion:
       wider pairs were quieter but less linear (doc/failures.rst). The load mirror is 240/1 with 6.7
       kOhm in each source.
     - thd bench at every corner (margins run): 0.18 to 0.25%. Row dda_linearity: 0.21 to 0.31 mV. Row
       thd_mismatch: 0.14 to 0.38%. ``make crossings``: dda_linearity 1.09 mV at ss, -20 C, 1.71 V with
       low R and C, listed in signoff/pending.
   * - DR3
     - With the bank at 0.77 to 1.40 of nominal, the nominal code is 5 to 6 and fixed-code benches read
       16% low at ss_hot. At ss_hot code 0 falls to 0.94 to 0.96 MHz once the followers lag.
     - medium
     - The thd, noise, filter, blocker, swing and psrr benches search all 16 codes by AC in the same run
       and measure at the code nearest 1 MHz. The bank sits at about 0.68 to 1.33 of the nominal 7.96
       pF, and the fixed capacitors were re-centred for each conveyor, last for the redrawn one (48.29
       and 36.96 um square).
     - trim bench (margins run): ss_hot code 0 at 1.043 MHz, ff_cold code 15 at 0.937 MHz, trimmed f0
       0.984 to 0.996 MHz, so the 2% stretch row is met.
   * - DR4
     - With output stages and copies at 20 uA, the four current sources on each Z node and the pairs
       give about 155 uVrms at ss_hot.
     - medium
     - Output stages at 10 uA (13 uA in u1). The output stage was turned over for noise: nfet drivers of
       3/8 under pfet current sources of 10/8, because the kit's pfet makes less than half of its nfet's
       noise for the same transconductance and a pfet source's gate, on a bias line, can take 0.4 V of
       overdrive (doc/failures.rst, output stages that set the noise floor). u2's inverting follower
       runs its tails at 23 uA.
     - noise bench (margins run): 94.9 uVrms at tt and 109.4 uVrms at ss_hot, against 131.3 uVrms on the
       first drawn conveyor. Rows noise and noise_target (at most 110 uVrms) met.
   * - DR5
     - A slip that swaps trim1 and trim2 leaves codes 0, 8 and 15 alone, and a best-of-16 trim row
       passes it.
     - medium
     - The trim bench finds its code by the production search: successive approximation from the MSB,
       then the nearer of the two neighbours. The planted fault tests/faults/bank_bit_order.patch swaps
       the gates of the bank's MSB and LSB switches.
     - trim bench at every corner; tests/test_measure.py shows a swapped pair of bits landing the
       production search on a worse code than the exhaustive one. Margins run: faults 2 of 2 caught.
   * - DR6
     - Cascoding only the Z copies makes the X and Z output conductances differ by a factor of ten,
       which adds about 5% a stage at ss_hot and fails dc_gain.
     - medium
     - X-side and Z-side devices are identical and neither side is cascoded. X and Z sit at the same
       voltage at DC, so the conductances cancel in the copy.
     - ac bench (margins run): dc_gain -0.15 to -0.21 dB. The planted fault zcopy_width (the zp copy's
       driver one finger short) is caught by dc_gain.
   * - DR7
     - A pfet pull-down can't turn on at ss_cold, and a series nfet that cuts the reference diode lets
       the bench's current source drive iref far above vdd.
     - low
     - The reference diode stays on. With en low every nfet line keeps a trickle of about 1/800 of its
       current through a long copy of the reference, and pfets hold the source lines at vdd, so each
       follower holds its X at vcm with its driver off. The 2 MOhm pull-downs were removed. The bench
       feeds iref through a pfet mirror from vdd.
     - filter bench starts with en low at every corner (margins run): tone gain -0.25 to -0.29 dB.
       supply bench: 220.4 uA at tt with en high, 0.50 to 0.64 uA from 10 us after en falls. The pin
       currents while disabled are finding R13.
   * - DR8
     - 2 mV from each input pair and 4 mV from each Z copy give 19.9 mV at three sigma.
     - low
     - The copies' current devices run at large overdrive (nfet drivers at about 0.45 V, pfet sources at
       0.4 V), which divides their threshold mismatch into a small current mismatch.
     - offset bench, 30 fixed-seed samples at tt (margins run): -5.4 to 10.5 mV at three sigma.
   * - DR9
     - At ss_cold vcm is 0.855 V. With one bias line the tails share the sinks' 0.5 V of overdrive and
       cannot saturate near 0.1 to 0.15 V, so their currents differ by about 25% at the signal peak.
     - high
     - Four lines a conveyor position: pfet sources (bsrc), the xp follower's tail (btailp), the
       inverting follower's tails (btailn) and their cascodes (bcas). The cell bench prints the tail and
       cascode headroom, and the linearity row guards the result.
     - cell bench (margins run, ss_cold): inverting-follower tail 78 mV and cascode 44 mV at their
       lowest, xp follower tail node 133 mV. dda_linearity 0.25 mV and thd 0.20% at ss_cold.
   * - DR10
     - f0_trimmed, atten_10mhz and model_f0 are held to extracted transistors, but a configuration of
       kind models judges them on the schematic. Wiring of about 0.15 pF a node can pull ss_hot below
       0.96 MHz with no code left.
     - medium
     - The conveyor is drawn (layout/dxccii.py) and was redrawn for the new output stage, 114.6 by 138.6
       um. signoff/bluebiquad.toml gives it its layout key, so every bench that takes the dxccii
       simulates it extracted with capacitance as u1 and as u2 at every corner.
     - margins run: signoff/dxccii.toml ends in SIGNOFF PASS (DRC, LVS, extraction, loop margins and the
       layout fault). f0_trimmed 0.984 to 0.996 MHz, atten_10mhz 39.3 dB worst, model_f0 +0.33 to
       +0.71%.
   * - L1
     - The old stability bench inferred each loop gain from the closed-loop response. On the xp loops y
       and the feedback enter opposite sides of the load mirror, so that estimate leaves out the mirror
       pole.
     - high
     - Each follower senses X through its own port (xps, xns), joined to X in bluebiquad. The stability
       bench breaks each of the four loops there by voltage and current injection combined as in Tian's
       method, with nothing ideal inside the cell, and prints pm_deg and gm_db.
     - rows stability, gain_margin, stability_target (at least 65 degrees) and gain_margin_target (at
       least 12 dB), every loop at every corner. Margins run: 68.7 degrees and 14.2 dB worst (u2.xn at
       ss_cold). tests/test_loop.py checks the loop-gain arithmetic.
   * - L2
     - Over 30 fixed-seed samples at each corner, 8 of 120 were above 1% THD, the worst 1.31% at
       ss_cold.
     - high
     - Degenerated load mirror and moderate-inversion pairs, now 240/1 with 6.7 kOhm and 14/2. The
       attempts on the way are in doc/failures.rst.
     - row thd_mismatch, 30 samples at every corner. Margins run: 0.14% to 0.38%.
   * - L3
     - The kit's spread of the RC product over the four corners is about 1.77 to 1. With one shared
       4-bit linear code spanning it, the half step at code 0 is at least 2.5% of f0, above the 2% of
       bank_step.
     - medium
     - Not met. The model prints half_step_pct over the whole spread. Three attempts within the bank are
       in the table below, each also in its own record under doc/attempts/, which the locked row names
       as out of reach. The row stays printed as unmet in signoff/pending.
     - row bank_step, model bench. Margins run: 2.92% tt, 3.15% ss_cold, 2.94% ss_hot, 2.86% ff_cold,
       each near code 0. The fine bit (trimf, half a unit) makes a 5-bit code, and row bank_step_fine
       reads 1.42% to 1.57% (variants run), with f0_trimmed_fine 0.995 to 1.012 MHz in transistors.
   * - L4
     - After the first rise of en the output swings by some hundreds of mV for about 2 us before it
       settles, and no figure recorded it.
     - low
     - The enable bench prints the excursion above and below the settled output and the time until it
       stays within 1 mV. Rows enable_time, enable_high and enable_low (within +-150 mV).
     - margins run: +3.9 to +8.7 mV and -8.2 to -13.0 mV, settled in 2.4 to 2.9 us.
   * - L5
     - The followers' phase lag at 1 MHz puts the -90 degree point near 9% below G/C. A model with ideal
       followers would miss the transistors by more than its 3%.
     - medium
     - model/bluebiquad.sv carries each follower's gain, pole and X resistance, the X-node capacitance,
       the Z copy's gain, conductance and capacitance, and the Y capacitance, from benches/conveyor.sp
       in each position's loads, with the route estimates, at the corner of the run.
     - row model_f0. Margins run: +0.33% to +0.71% over codes 0, 8 and 15 at the four corners. With
       ideal followers the model reads 1.064 MHz at tt code 8 against 0.907 MHz in transistors.
   * - L6
     - A code change soon after power-up kicks the filter node, because an off bank capacitor's bottom
       plate floats up with its top plate while the supply ramps.
     - low
     - A plate restore (circuits/plate_restore.spice) watches a replica of an open plate on vcm and,
       while it sits more than 33 to 45 mV above vss, turns on a leak nfet on every open plate. No
       power-up sequence is asked of the user. A fixed leak was shown to cost the main row
       (doc/failures.rst). The restore's limits are findings R11, R12 and R14.
     - rows code_kick (within +-5 mV) and code_change_settled. Margins run: first change 0.24 to 0.26
       mV, a later one 0.29 to 0.32 mV.
   * - R1
     - A code found at 27 C moves f0 by about 5.6% over -20 to 85 C at tt.
     - high
     - The datasheet states that the search must run at the operating temperature. The drift bench
       prints f0 at the 27 C code over temperature and supply at each process. The new conveyor lags
       more at 1 MHz than the first, so the drift grew.
     - stretch row drift_window (4%): margins run 6.4% to 7.7%, printed and not met.
   * - R2
     - A 10 mV tone beside a 90 mV 10 MHz blocker read -0.602 dB at ss_cold.
     - high
     - The first follower's output stage is now an nfet driver that can sink whatever the blocker needs,
       with its pfet source at 13 uA in u1, and the xp pair runs at twice its former current.
     - row blocker_small (within +-0.5 dB): margins run -0.25 to -0.32 dB.
   * - R3
     - The output jumped about 0.8 V at every enable, and iref rose to vdd while disabled.
     - medium
     - The bias network keeps a trickle on every line while en is low and the reference diode stays on
       (DR7).
     - rows enable_high and enable_low (L4).
   * - R4
     - The top level carried no wire load on its X nets and the n1 route.
     - medium
     - An estimated route load on every net between blocks (x_route, 15 fF on each X net, 25 fF on n1,
       15 fF on inp), used by the filter and by the block benches alike, until the channel is drawn.
     - cell, stability, trim and model benches (margins run).
   * - R5
     - The disabled supply current was read from an operating point.
     - low
     - The supply bench reads the largest of eleven 1 us averages from 10 to 21 us after en falls.
     - row supply_off (at most 1 uA): margins run 0.50 to 0.64 uA. The iref and vcm pins are finding
       R13.
   * - R6
     - The inverting follower's two pairs were not one common-centroid group.
     - low
     - The redrawn conveyor places the two pairs in four isolated p-wells ordered A B B A, each tied to
       its own tail, with their tails and cascodes in the rows above and below, every device of the
       group about one centroid.
     - LVS in the margins run; row thd_mismatch extracted (L2).
   * - R7
     - vcm's source impedance and iref's accuracy move f0 by several percent, and the datasheet bounded
       neither.
     - medium
     - The sources bench prints the f0 shift with vcm through 100 Ohm and 1 kOhm and with iref at 8 and
       12 uA, and the datasheet states them and asks for the trim to be found with the sources as used.
     - stretch rows sources_vcm_100, sources_vcm_1k, sources_iref_8 and sources_iref_12 (margins run):
       at most +0.19%, +2.1%, -5.5% and +3.9%.
   * - R8
     - The output is high impedance, and a sampling ADC's charge was never simulated.
     - low
     - The sampling bench puts a 2 pF capacitor reset to vcm at 16 MS/s on out, with kit transmission
       gates and real clock edges. The datasheet asks for a load that keeps its charge (M3).
     - stretch rows sampled_dc_gain and sampled_f0 at tt (margins run): -4.7 dB and +28.9%.
   * - M1
     - The band-pass variant's xn follower cannot drive C5 behind 500 Ohm.
     - high
     - Rs of 12 kOhm (four 20 kOhm resistors, 0.6 R) keeps the load resistive above the centre. u2's xn
       loop was first broken by double injection with C5 at codes 0 and 15 at every corner: at 10 kOhm
       it kept 63.5 degrees at ff_cold, code 0, once C5 was cut for the trim range, hence 12 kOhm. The
       sizes were then derived together, and with C2 on n1 the three poles near the centre put it at
       about 0.58 of G/C and its gain about 2 dB low, so n1 carries no capacitor and Rs with C5 gives
       the second pole (doc/failures.rst).
     - rows stability_bp and gain_margin_bp (variants run): u2's xn loop 66.9 to 72.4 degrees at code
       0 and 73.7 to 77.5 degrees at code 15, every loop at least 66.9 degrees and 15.5 dB.
   * - M2
     - The band-pass variant's noise misses 150 uVrms at ss_hot as first planned.
     - medium
     - Rs rolls the second stage off above the centre and u2 keeps its 10 uA sources. .noise on the
       chosen topology lists the conveyors' output nfets first (24 to 28 uV each) and R2 (27 uV at
       ss_hot), and the row was set at 150 uVrms after that run.
     - row noise_bp (variants run): 101.6 uVrms at tt and 123.0 uVrms at ss_hot.
   * - M3
     - No sampling rate lets a resetting ADC sample out directly.
     - medium
     - As R8: the datasheet states that out must drive a load that keeps its charge, or a buffer.
     - sampling bench (R8).
   * - M4
     - A 150 mV blocker beside a 50 mV tone needs y at vcm - 0.2 V at ss_cold.
     - medium
     - The xp pair at twice its current, the nfet driver that sinks without limit, and 13 uA sources in
       u1 for the positive peak.
     - rows blocker_150 (at most 0.5 dB) and swing_150 (at most 1%), margins run: 0.25 dB and 0.74%
       worst. Stretch row swing_200: 1.4 to 4.3%, printed.
   * - M5
     - The band-pass variant's X has no DC path, so C5's charge lands on out at enable and code changes.
     - low
     - A 2.5 MOhm res_high_po leak (2.1 MOhm at ff_cold) from C5's top plate to vcm, and a pfet gated by
       en that holds the plate at vcm while en is low, since the disabled follower's residual sink
       still pulled X and C5 0.29 V low through the leak (+198.7 mV at ss_hot without the pfet,
       doc/failures.rst). C5's open plates are held by the plate restore like the banks'.
     - rows enable_high_bp, enable_low_bp and code_change_bp (variants run): +19.6 to +46.4 mV, -2.1 to
       -10.2 mV and at most 0.27 mV. Row rejection_bp: at least 33.8 dB at 10 kHz with the leak.
   * - R9
     - With the trickle bias the enable excursion at ff_cold is 3.9 mV, under 1/30 of its 150 mV limit,
       and signoff takes it for a figure printed without its prefix, so the row reads not measured and
       the run fails.
     - high
     - The enable bench lists enable_high_mv in as_printed.
     - row enable_high at ff_cold, margins run: 3.89 mV, met.
   * - R10
     - Three pending rows (blocker_small, blocker_150, swing_150) were met at every corner, and signoff
       fails a pending row with nothing failing under it.
     - high
     - The rows were removed from signoff/pending and the psrr row restated with its present figures.
     - margins run: SIGNOFF OPEN with only bank_step and psrr open.
   * - R11
     - A supply step down from 1.89 to 1.71 V leaves every open plate about 87 mV below vss. The
       restore's comparator only sees a replica above vss, and the next code change kicks the output by
       +31 mV at tt and ss_hot (review run).
     - medium
     - None yet. A second comparator with its inputs swapped, joined onto restore, would catch plates
       below vss; the leak devices conduct both ways.
     - signoff/pending (restore_supply_step); no bench yet.
   * - R12
     - 10 ms of a 100 mV peak 100 kHz input rectifies through the open switches and lifts the open
       plates to about +31 mV at ss_hot; the replica on vcm never sees it, and a code change then kicks
       the output by -11.5 mV (review run).
     - medium
     - None yet. A bench of that length belongs outside CI.
     - signoff/pending (restore_signal_pumping).
   * - R13
     - With en low the filter draws 0.41 uA from vdd, but about 10 uA through iref and 4.4 uA from vcm
       at ff_cold (review run).
     - medium
     - The datasheet states the pin currents while disabled. Cutting iref alone leaves the vcm current,
       because the trickle keeps the drivers sinking.
     - signoff/pending (disabled_pin_current).
   * - R14
     - After a 5 ms supply dip at ss_hot the replica recovers more slowly than the plates, and the
       restore lets go at its trip point, leaving the plates at +16 to +20 mV and a -6.2 mV kick (review
       run).
     - low
     - None yet. A scaled copy of an open switch on the replica and hysteresis would follow the plates
       and release near vss.
     - signoff/pending (restore_after_dip).
   * - R15
     - With en high and iref arriving 40 us after the supply, the output swings to -248 mV at ss_cold
       (review run).
     - low
     - The datasheet asks for iref to be settled before en rises.
     - signoff/pending (iref_late_start); no bench yet.
   * - R16
     - The README, datasheet and failure notes still described the old conveyor and bias.
     - low
     - Updated.
     - reading of the files.
   * - V9
     - The lock's bank_step row listed its attempts as sentences, and signoff reads each out_of_reach
       entry as the path of a record file, so the row could not be marked out of reach.
     - low
     - The lock names three record files, doc/attempts/bank_step_1.rst to bank_step_3.rst, which hold
       the attempts of the trim step table. The pending reason no longer starts with 'tool:'.
     - row bank_step in ``signoff run signoff/bluebiquad.toml``.

Trim step attempts
------------------

The row bank_step (at most 2%) against the bank as built and three changes within the specification's
bank, from the model bench at the four corners. The as-built figures are the model-work run. Each
attempt ran ``signoff sim signoff/bluebiquad.toml model --corner tt,ss_cold,ss_hot,ff_cold`` with the
conveyor extracted, on a copy of the tree that became commit 7e5f5dc with only the named change. The
reach columns are the design review's bank check: code 0 above 1.04 MHz at ss_hot and code 15 below
0.96 MHz at ff_cold, in transistors.

.. list-table::
   :header-rows: 1

   * - bank
     - tt (%)
     - ss_cold (%)
     - ss_hot (%)
     - ff_cold (%)
     - ss_hot code 0 (MHz)
     - ff_cold code 15 (MHz)
   * - as built: unit 13.12 um square, fixed 49.5 and 38.53 um square
     - 2.86
     - 3.04
     - 2.92
     - 2.81
     - 1.060
     - 0.938
   * - 1: smaller unit 12.77 um, larger fixed 50.2 and 39.43 um
     - 2.69
     - 2.81
     - 2.70
     - 2.64
     - 1.038
     - 0.951
   * - 2: smaller unit 12.02 um, larger fixed 51.58 and 41.17 um
     - 2.22
     - 2.36
     - 2.27
     - 2.18
     - 0.991
     - 0.975
   * - 3: as built, the search's last neighbour chosen by frequency ratio in place of difference
     - 2.86
     - 3.04
     - 2.92
     - 2.81
     - 1.060
     - 0.938

The half step is largest at code 0, where one unit is the largest fraction of the node's capacitance.
Attempt 1 gains 0.2 points and leaves ss_hot code 0 below 1.04 MHz. Attempt 2 gains 0.6 points, but
at ss_hot even code 0 lands below 1 MHz (0.991 MHz), so the bank no longer reaches the target there
and any slower spread is left below it. Attempt 3 changes no figure at the
second decimal: the two neighbours lie on either side of the target and differ little in ratio and in
difference alike. By the first-order estimate half step = (C15/C0 - 1) / (2 x 15), with C15/C0 near
1.87 here, meeting 2% takes about 20 to 22 equal steps over the same spread, or steps that grow with
the code, neither of which the specification's 4-bit linear bank allows.

Benches as plain decks
----------------------

The trim, thd, noise and filter benches moved from decks built as strings in benches/run.py to plain
decks under benches/ with ``.param code``. ``signoff sim signoff/bluebiquad.toml trim thd noise filter
--corner tt`` ran on commit e12f191 (strings) and on the tree of 7e5f5dc (plain decks), both with the
fixed capacitors of 7e5f5dc. thd_pct 0.26641, the 30 samples of thd_mismatch (0.25122 to 0.53292),
vout_uvrms 114.18, gain_db -0.22845 and atten_10m_db 39.651 were the same in both, and both searches
chose code 6. f0_mhz read 1.0104 on e12f191 and 0.99294 on 7e5f5dc, the change of the f0 reading in
doc/failures.rst, "f0 read from the phase at 10 kHz".

Crossings
---------

``make crossings`` on commit 1b29e40 ran the cell, supply, stability, enable, trim, filter and
code_change benches, the shortest bench of each block, with the redrawn conveyor extracted at five
corners beyond the four signed off. ss_cold_lowrc is ss, -20 C and 1.71 V with low R and C.
ff_hot_lowvdd_highrc is ff, 85 C and 1.71 V with high R and C. ff_hot_lowrc is ff, 85 C and 1.89 V with
low R and C. sf and fs are at 27 C and 1.8 V. Every row that these benches print was met at every one
of them except dda_linearity at ss_cold_lowrc (1.09 mV against 1 mV), which signoff/pending lists:
there a 100 mV low y leaves u2's inverting-follower tail and cascode 0.122 V together.

.. list-table::
   :header-rows: 1

   * - figure
     - ss_cold_lowrc
     - ff_hot_lowvdd_highrc
     - ff_hot_lowrc
     - sf
     - fs
   * - f0 at code 0 / code 15 (MHz)
     - 1.692 / 0.940
     - 1.042 / 0.546
     - 1.473 / 0.841
     - 1.330 / 0.713
     - 1.321 / 0.710
   * - code found, trimmed f0 (MHz)
     - 13, 0.999
     - 1, 0.983
     - 9, 1.014
     - 6, 0.988
     - 6, 0.983
   * - attenuation at 10 MHz (dB)
     - 39.2
     - 41.2
     - 40.8
     - 40.2
     - 40.3
   * - tone gain with blocker (dB)
     - -0.302
     - -0.282
     - -0.348
     - -0.270
     - -0.286
   * - phase margin, worst loop (deg)
     - 67.8
     - 75.2
     - 74.2
     - 73.5
     - 72.2
   * - gain margin, worst loop (dB)
     - 17.3
     - 16.1
     - 19.1
     - 16.7
     - 16.5
   * - X-node capacitance, largest (fF)
     - 131.4
     - 131.4
     - 126.7
     - 132.2
     - 129.0
   * - dda_linearity (mV)
     - 1.09
     - 0.30
     - 0.25
     - 0.71
     - 0.19
   * - supply current (uA)
     - 218.1
     - 220.1
     - 222.3
     - 221.9
     - 218.8
   * - supply current from 10 us after en falls (uA)
     - 0.50
     - 0.68
     - 0.69
     - 0.61
     - 0.55
   * - enable excursion above / below (mV)
     - 8.1 / -7.0
     - 4.8 / -18.1
     - 2.4 / -25.9
     - 3.9 / -11.5
     - 6.2 / -9.5
   * - enable time (us)
     - 2.45
     - 2.65
     - 2.49
     - 2.59
     - 2.63
   * - kick of the first code change (mV)
     - 0.24
     - 0.27
     - 0.28
     - 0.24
     - 0.26
