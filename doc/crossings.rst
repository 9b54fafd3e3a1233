Crossings
=========

Each block's shortest bench was run once at the crossings that the specification's ranges allow, outside CI, with ``make crossings`` (``crossings/clire.toml`` and ``crossings/clire_array.toml``, which add these corners to the sign-off configurations). The array bench was run with ``signoff sim crossings/clire_array.toml array``. The macro's shortest bench is the reference bench on its schematic slice. Benches whose rows carry supply points ran at both 1.62 and 1.98 V at each crossing. These runs were made before the slices took the extracted wiring, before the search took three cycles a bit and before the replica write window moved, and they have not been repeated on the present design.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_hot
     - ss
     - 1.62 V
     - 85 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - 0 C
     - low
   * - sf_high
     - sf
     - 1.98 V
     - 0 C
     - nominal
   * - fs_high
     - fs
     - 1.98 V
     - 85 C
     - nominal
   * - ff_passives_high
     - ff
     - 1.8 V
     - 27 C
     - high
   * - ss_passives_low
     - ss
     - 1.8 V
     - 27 C
     - low

Results
-------

Sense amplifier (offset bench, schematic). Every crossing resolves 5 mV at all three common levels, and the input is 2.68 to 2.97 fF. The systematic offset at 1.2 V stays within 0.9 mV. At vdd it is 3.3 to 9.8 mV (fs_high worst) and at the fresh level 0.04 to 3.7 mV, the same miss as at the sign-off corners, where sense_offset_vdd and sense_offset_fresh stand in ``signoff/pending``. The bench printed no SAE-to-Q delay at these crossings, so that row is not judged here.

Reference generator (schematic). The step is 7.39 to 9.07 mV, the smaller reach 51.5 to 63.3 mV, the half step 0.499 to 0.501, the spread of split and same-level shares 0.26 to 0.74 mV and the halves meet within 0.001 mV 0.7 ns after the share. Every row holds.

Read lines (extracted array). The half ratio is 2.981 to 3.027 at five crossings and 3.064 at ss_passives_low, where MOS and junction loads are slow and the kit capacitors low, against at most 3.06. The case is kept as a crossing, and the row stands at the sign-off corners, where it holds.

Cell (schematic slice). The stored 1 is 0.857 V at ss_hot and 0.98 to 1.26 V elsewhere. In 10 us a stored 0 rises at most 26.5 mV (ss_hot, 1.98 V) and a stored 1 falls at most 0.54 mV, both far inside the ff_hot figures that the rows hold. signoff did not judge the stored-1 droop there, because figures under 1 mV looked to it like a missing unit prefix.

Array (extracted layout, ``array`` bench). The margin is 76.6 to 257 mV at every crossing at 1.98 V and at ff_cold, sf_high and ff_passives_high at 1.62 V. At ss_hot, fs_high and ss_passives_low with 1.62 V it is 35 to 39 mV, below the 50 mV of the row. The bench holds the read wordline for the develop of the read access bench at ff_hot (0.70 ns), where the macro's own timing column develops two to four times longer at these slow corners, so these three figures are not the macro's retention margin. The row is specified at ff_hot only.

Macro (reference bench, schematic slice). Every read returned all 16 bits. The error at the reset code is 4.5 to 19.7 mV, and after the search it is 16.4 to 33.4 mV, so the search moves the reference the wrong way at every crossing, as it does in some samples at tt (reference_error in ``signoff/pending``).
