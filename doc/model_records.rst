Model records
=============

These records come from the behavioural model, with its parameters taken from block simulations of the schematic cells at each point, as the model bench takes them. They were made by ``make model-records``, which ran ``signoff sim records/model.toml`` with the model_retention_record and model_trim_record benches and wrote this file with ``clire_meas/model_records.py``. The leakage sweep of the cell used gmin 1e-18 S. No transistor retention run was made at these points.

Retention against temperature
-----------------------------

The model's retention is the longest hold after which a word in row 5 and its inverse in row 4 still read with 50 mV between read bitline and reference, every write bitline held at the level opposite to row 5's bit. The process is ff with low resistors and capacitors, as at ff_hot. The stored-1 leakage against a write bitline at 0 is given beside each figure.

.. list-table::
   :header-rows: 1

   * - Temperature
     - retention at 1.62 V
     - i_leak1_wbl0 at 1.62 V
     - retention at 1.98 V
     - i_leak1_wbl0 at 1.98 V
   * - 0 C
     - 180507 us
     - 9.369 fA
     - 351069 us
     - 12.78 fA
   * - 20 C
     - 39401 us
     - 48.24 fA
     - 72171 us
     - 65.1 fA
   * - 40 C
     - 10747 us
     - 191.5 fA
     - 18740 us
     - 262.1 fA
   * - 60 C
     - 3266 us
     - 682.4 fA
     - 5749 us
     - 872 fA
   * - 85 C
     - 835 us
     - 2817 fA
     - 1489 us
     - 3478 fA

Every point holds the specification's 10 us.

Trim search over the trim span
------------------------------

The model's start-up search runs with an error added to REF, then every code is forced and read, and the best code is the one that leaves REF nearest the replica midpoint. The amplifiers have no offset. The trim step is 6.70 mV (ff_hot, 1.62 V), 8.21 mV (ff_hot, 1.98 V), 8.24 mV (tt, 1.8 V). The search took 15 cycles from the reset release to READY.

.. list-table::
   :header-rows: 1

   * - REF error
     - ff_hot, 1.62 V: searched / best, error after
     - ff_hot, 1.98 V: searched / best, error after
     - tt, 1.8 V: searched / best, error after
   * - -70 mV
     - 15 / 15, -23.1 mV
     - 15 / 15, -12.5 mV
     - 15 / 15, -12.3 mV
   * - -65 mV
     - 15 / 15, -18.1 mV
     - 15 / 15, -7.5 mV
     - 15 / 15, -7.3 mV
   * - -60 mV
     - 15 / 15, -13.1 mV
     - 15 / 15, -2.5 mV
     - 15 / 15, -2.3 mV
   * - -55 mV
     - 15 / 15, -8.1 mV
     - 15 / 15, +2.5 mV
     - 15 / 15, +2.7 mV
   * - -50 mV
     - 15 / 15, -3.1 mV
     - 14 / 14, -0.7 mV
     - 14 / 14, -0.6 mV
   * - -45 mV
     - 15 / 15, +1.9 mV
     - 13 / 13, -4.0 mV
     - 13 / 13, -3.8 mV
   * - -40 mV
     - 14 / 14, +0.2 mV
     - 13 / 13, +1.0 mV
     - 13 / 13, +1.2 mV
   * - -35 mV
     - 13 / 13, -1.5 mV
     - 12 / 12, -2.2 mV
     - 12 / 12, -2.0 mV
   * - -30 mV
     - 12 / 12, -3.2 mV
     - 12 / 12, +2.8 mV
     - 12 / 12, +3.0 mV
   * - -25 mV
     - 12 / 12, +1.8 mV
     - 11 / 11, -0.4 mV
     - 11 / 11, -0.3 mV
   * - -20 mV
     - 11 / 11, +0.1 mV
     - 10 / 10, -3.6 mV
     - 10 / 10, -3.5 mV
   * - -15 mV
     - 10 / 10, -1.6 mV
     - 10 / 10, +1.4 mV
     - 10 / 10, +1.5 mV
   * - -10 mV
     - 9 / 9, -3.3 mV
     - 9 / 9, -1.8 mV
     - 9 / 9, -1.8 mV
   * - -5 mV
     - 9 / 9, +1.7 mV
     - 9 / 9, +3.2 mV
     - 9 / 9, +3.2 mV
   * - +0 mV
     - 8 / 8, +0.0 mV
     - 8 / 8, +0.0 mV
     - 8 / 8, +0.0 mV
   * - +5 mV
     - 7 / 7, -1.7 mV
     - 7 / 7, -3.2 mV
     - 7 / 7, -3.2 mV
   * - +10 mV
     - 7 / 7, +3.3 mV
     - 7 / 7, +1.8 mV
     - 7 / 7, +1.8 mV
   * - +15 mV
     - 6 / 6, +1.6 mV
     - 6 / 6, -1.4 mV
     - 6 / 6, -1.5 mV
   * - +20 mV
     - 5 / 5, -0.1 mV
     - 6 / 6, +3.6 mV
     - 6 / 6, +3.5 mV
   * - +25 mV
     - 4 / 4, -1.8 mV
     - 5 / 5, +0.4 mV
     - 5 / 5, +0.3 mV
   * - +30 mV
     - 4 / 4, +3.2 mV
     - 4 / 4, -2.8 mV
     - 4 / 4, -3.0 mV
   * - +35 mV
     - 3 / 3, +1.5 mV
     - 4 / 4, +2.2 mV
     - 4 / 4, +2.0 mV
   * - +40 mV
     - 2 / 2, -0.2 mV
     - 3 / 3, -1.0 mV
     - 3 / 3, -1.2 mV
   * - +45 mV
     - 1 / 1, -1.9 mV
     - 3 / 3, +4.0 mV
     - 3 / 3, +3.8 mV
   * - +50 mV
     - 1 / 1, +3.1 mV
     - 2 / 2, +0.7 mV
     - 2 / 2, +0.6 mV
   * - +55 mV
     - 0 / 0, +1.4 mV
     - 1 / 1, -2.5 mV
     - 1 / 1, -2.7 mV
   * - +60 mV
     - 0 / 0, +6.4 mV
     - 1 / 1, +2.5 mV
     - 1 / 1, +2.3 mV
   * - +65 mV
     - 0 / 0, +11.4 mV
     - 0 / 0, -0.7 mV
     - 0 / 0, -0.9 mV
   * - +70 mV
     - 0 / 0, +16.4 mV
     - 0 / 0, +4.3 mV
     - 0 / 0, +4.1 mV

Every searched code is within one code of the best.
