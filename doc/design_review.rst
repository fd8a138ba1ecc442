Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and
again later by a second review of the plan. Both worked by hand from the kit's model files. The table
keeps each finding with its failing case, its severity, the fix that was built or the reason for none,
and the bench or run that covers it. DR1 to DR8 come from the first review and DR9 and DR10 from the
second.

Figures named "signoff run" come from ``signoff run signoff/bluebiquad.toml`` on the committed circuits
(the run of ``.ci/run``), at the four corners tt, ss_cold, ss_hot and ff_cold. Figures named
``make thd-mismatch`` come from that target, which is kept out of CI.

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
     - Each follower is compensated at its first-stage output by a MIM capacitor to vdd in series
       with a res_high_po resistor (1.6 pF with 2.1 kOhm on the xp side, 1.8 pF with 2.6 kOhm on the
       xn side). X carries only device, resistor and wiring capacitance. Each
       unused X drives a dummy 20 kOhm to vcm.
     - cell bench, row x_node_cap (project row, at most 150 fF): 53 to 110 fF over the corners.
       Follower bandwidths 15.7 to 29 MHz. stability bench: 67.6 degrees worst (ff_cold). trim bench:
       ff_cold code 15 at 0.943 MHz, ss_hot code 0 at 1.042 MHz. Attenuation at 10 MHz 39.0 dB worst.
   * - DR2
     - The inverting follower's pairs each take the whole 100 mV. Their common modes and tail voltages
       move apart by the signal, which gives 0.75 to 1.6% of THD at ss_cold with plain tails.
     - high
     - Pairs in isolated p-wells with their bodies tied to their tails. Each tail is cascoded, with the
       tail and cascode gates on bias lines of their own, and is 160/8 for matching. The pairs sit in
       weak inversion rather than at 0.15 V of overdrive, which does not fit the headroom (DR9), so
       they are compressed at 100 mV and any static current imbalance turns into second harmonic. The
       load mirror is 60/1.5 with 10 kOhm in each source, which takes most of that imbalance away.
     - thd bench at every corner (signoff run): 0.29 to 0.46%. cell bench, row dda_linearity
       (project row, at most 1 mV): 0.17 to 0.43 mV over 200 mV of input. ``make thd-mismatch`` on
       commit 16f2f9f: 0.29% to 0.89% over 30 samples at tt, median 0.51%. The same run on commit
       ba41b91, before the load and tail changes, gave 0.37% to 4.41% with 17 samples above 1%.
   * - DR3
     - With the bank at 0.77 to 1.40 of nominal, the nominal code is 5 to 6 and fixed-code benches read
       16% low at ss_hot. At ss_hot code 0 falls to 0.94 to 0.96 MHz once the followers lag.
     - medium
     - The thd, noise and filter benches search all 16 codes by AC in the same run and measure at the
       code nearest 1 MHz. The bank was first built at 0.73 to 1.36 as planned. The followers' lag at
       ss_hot is more than the 5% set aside for it, so code 0 gave 1.020 MHz there, and the bank was moved to 0.68 to
       1.33 of the nominal 7.96 pF.
     - trim bench (signoff run): ss_hot code 0 at 1.042 MHz, ff_cold code 15 at 0.943 MHz, trimmed f0
       0.986 to 1.021 MHz. noise bench at the searched code.
   * - DR4
     - With output stages and copies at 20 uA, the four current sources on each Z node and the pairs
       give about 155 uVrms at ss_hot.
     - medium
     - Output stages and copies at 10 uA, nfet sinks at l = 16 um and an overdrive near 0.5 V. The
       pairs stay at l = 1 um, since longer gates add capacitance on X and need headroom that ss_cold
       does not have.
     - noise bench (signoff run): 105.6 uVrms at tt, 122.7 uVrms at ss_hot. This meets the 150 uVrms
       limit but misses the 110 uVrms target. The largest contributors are the pfet output and copy
       devices of both conveyors and the inverting follower's pairs.
   * - DR5
     - A slip that swaps trim1 and trim2 leaves codes 0, 8 and 15 alone, and a best-of-16 trim row
       passes it.
     - medium
     - The trim bench finds its code by the production search: successive approximation from the MSB,
       then the nearer of the two neighbours. The planted fault with the bank's bit order reversed is
       not built yet.
     - trim bench at every corner; tests/test_measure.py shows a swapped pair of bits landing the
       production search on a worse code than the exhaustive one. The planted fault is listed as
       fault_bank_bit_order in signoff/pending.
   * - DR6
     - Cascoding only the Z copies makes the X and Z output conductances differ by a factor of ten,
       which adds about 5% a stage at ss_hot and fails dc_gain.
     - medium
     - X-side and Z-side devices are identical and neither side is cascoded. X and Z sit at the same
       voltage at DC, so the conductances cancel in the copy.
     - ac bench (signoff run): dc_gain -0.082 to -0.092 dB. cell bench: stage gains 0.996 (xp) and
       -0.994 (xn) at tt.
   * - DR7
     - A pfet pull-down can't turn on at ss_cold, and a series nfet that cuts the reference diode lets
       the bench's current source drive iref far above vdd.
     - low
     - nfet switches in series with the reference diode and with every mirror branch, placed at the
       diode sources because a drain-side switch has too little gate drive at ss_cold. A 2 MOhm
       res_high_po pull-down on each bias line. The bench feeds iref through a pfet mirror from vdd.
     - filter bench starts with en low at every corner: tone gain -0.197 to -0.267 dB. supply bench:
       176.6 uA at tt with en high, 0.06 nA with en low.
   * - DR8
     - 2 mV from each input pair and 4 mV from each Z copy give 19.9 mV at three sigma.
     - low
     - Pfet output and copy devices of 40/2 (80 um2). A first cut with 40/1 devices gave 24.2 mV.
     - offset bench, 30 fixed-seed samples at tt (signoff run): -12.0 to 15.7 mV at three sigma.
   * - DR9
     - At ss_cold vcm is 0.855 V. With one bias line the tails share the sinks' 0.5 V of overdrive and
       cannot saturate near 0.1 to 0.15 V, so their currents differ by about 25% at the signal peak.
     - high
     - Three lines a conveyor: sinks, low-overdrive tails, and cascode gates. The cell bench prints the
       tail and cascode headroom, and the linearity row guards the result.
     - cell bench (signoff run, ss_cold): lower tail device 112 mV and cascode 88 mV at their lowest,
       follower tail node 128 mV. dda_linearity 0.43 mV and thd 0.46% at ss_cold.
   * - DR10
     - f0_trimmed, atten_10mhz and model_f0 are held to extracted transistors, but a configuration of
       kind models judges them on the schematic. Wiring of about 0.15 pF a node can pull ss_hot below
       0.96 MHz with no code left.
     - medium
     - Not built yet, since the cell is not drawn. Once it is, the trim and model benches must take the
       extracted dxccii in both positions at every corner and fail when it is missing. The bank now
       leaves ss_hot code 0 at 1.042 MHz on the schematic.
     - Listed as extracted_rows and dxccii_layout in signoff/pending.
