bank_step, attempt 3: last neighbour chosen by frequency ratio
==============================================================

The bank stayed as built (unit 13.12 um square, fixed capacitors 49.5 and 38.53 um square). The
production search's last step, which picks the code found or the next code up, chose by the ratio of
each f0 to 1 MHz in place of the difference.

The model bench ran as ``signoff sim signoff/bluebiquad.toml model --corner tt,ss_cold,ss_hot,ff_cold``
with the conveyor extracted, on a copy of the tree that became commit 7e5f5dc with only this change.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - half step, as built (%)
     - 2.86
     - 3.04
     - 2.92
     - 2.81
   * - half step, this attempt (%)
     - 2.86
     - 3.04
     - 2.92
     - 2.81

No figure changed at the second decimal. The two neighbours lie on either side of the target and
differ little in ratio and in difference alike. The change was not kept.
