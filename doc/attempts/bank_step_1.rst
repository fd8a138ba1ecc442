bank_step, attempt 1: smaller unit, larger fixed capacitors
===========================================================

The bank's unit capacitor went from 13.12 to 12.77 um square, and the fixed capacitors from 49.5 and
38.53 um square to 50.2 and 39.43 um square, so that one unit is a smaller fraction of the node
capacitance at code 0, where the half step is largest.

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
     - 2.69
     - 2.81
     - 2.70
     - 2.64

Code 0 at ss_hot fell from 1.060 to 1.038 MHz in transistors, below the 1.04 MHz that the bank needs
to cover the spread, and code 15 at ff_cold rose from 0.938 to 0.951 MHz. The half step gained 0.2
points and stayed above 2%. The change was not kept.
