bank_step, attempt 2: still smaller unit
========================================

The bank's unit capacitor went from 13.12 to 12.02 um square, and the fixed capacitors from 49.5 and
38.53 um square to 51.58 and 41.17 um square.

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
     - 2.22
     - 2.36
     - 2.27
     - 2.18

Code 0 at ss_hot fell to 0.991 MHz in transistors, so the bank no longer reaches 1 MHz there, and
code 15 at ff_cold rose to 0.975 MHz. The half step gained 0.6 points and stayed above 2% at every
corner. The change was not kept.
