Behavioural model
=================

The behavioural model is the macro in real-number SystemVerilog for Icarus (``iverilog -g2012``). ``model/clire_model.sv`` has the transistor macro's pins and holds the control logic ``rtl/clire_ctrl.sv`` and the analog core ``model/clire_core.sv``. The core's ports are the control logic's outputs that drive the analog blocks (``clk``, ``row``, ``write``, ``read``, ``cal``, ``data``, ``rep0``, ``rep1``, ``trim``) and the sense outputs back (``sense``). DOUT is ``sense``.

Operation
---------

The core acts at the falling clock edge on the values that the control logic registered at the rising edge, because the macro writes and develops in the low phase. A write sets the storage nodes of the row to ``v_written1`` or ``v_written0`` by bit, and its replica-0 and replica-1 nodes by ``rep0`` and ``rep1``. The data write bitlines follow ``data`` at every write, as the write drivers hold the last data between accesses. R0WBL idles at vdd and R1WBL at 0.

Between accesses every storage node is a charge on ``c_node``. Its discharging current at level v against its write bitline is

   i(v) = i_leak1 exp((v - v_written1) / v_leak1) - i_leak0 exp((v_written0 - v) / v_leak0)

with the four terms of the bitline's level (``_wbl0`` or ``_wbl1``). The first term is the stored 1's leakage, mostly the write device's subthreshold current and the node junction. The second is the charging current near the written 0, mostly the node junction and the write device once the wordline's fall has pushed the node below ground. A node is integrated only when it is read or when a write moves the write bitlines, by midpoint steps of at most 2 mV.

A read develops each read bitline from vdd by

   swing = i_read_a max(v - i_read_vt, 0) ^ i_read_b x t_develop / c_bitline

A replica half carries three cells on three lines' capacitance, so it develops as a data line does. REF is the mean of the two replica lines, plus ``(trim - 8) x trim_step``, less ``cal_drop + cal_drop_slope x (trim - 8)`` while ``cal`` is high, plus ``ref_error``. The first read after a write adds ``first_cal_error`` to REF if it is a calibration read and ``first_read_error`` if it is a normal one. A data line that holds a 1 sits ``one_line_error[i]`` from its developed level. Amplifier i latches a 1 when its line is below REF plus ``offset[i] - offset_shift``, and ``sense`` takes the result ``latch_delay`` after the rising edge that launched the read. The offsets are drawn from a normal distribution of ``offset_sigma`` with the seed ``offset_seed``, and the line errors and swap errors after them from the same seed.

A testbench can set ``swap_inputs`` for a read in which every amplifier's inputs are exchanged. The outputs keep their sense, and amplifier i then latches a 1 when its line is below REF plus ``offset_shift - offset[i] - swap_error[i]``. The control logic never sets it.

After each read the core leaves the worst signed margin of the row's ones (``margin_one``), of its zeros (``margin_zero``), their minimum (``read_margin``) and REF minus the replica midpoint (``reference_error``) for testbenches to read.

Parameters
----------

The file named by ``+params=PATH`` holds one ``name value`` line for each parameter, in SI units, with ``#`` comments. The model stops with ``$fatal`` on a missing file, an unknown name, a line that is not a name and a number, or a missing parameter. The search terms at the end of the table may be left out. Without them ``cal_drop`` is half a step and the others are 0, which is the model of the block runs.

.. list-table::
   :header-rows: 1

   * - Name
     - Unit
     - Quantity
     - Block run
   * - vdd
     - V
     - supply
     - corner
   * - c_node
     - F
     - storage node, charge over a 0.4 V ramp down from the written 1
     - cell
   * - c_bitline
     - F
     - data read bitline with its loads, charge over a 0.3 V ramp
     - read
   * - v_written1, v_written0
     - V
     - storage node 3 ns after the write wordline falls, write bitline at vdd or 0
     - read
   * - i_leak1_wbl0, i_leak1_wbl1
     - A
     - stored-1 term at v_written1, write bitline at 0 or vdd (positive discharges)
     - cell
   * - i_leak0_wbl0, i_leak0_wbl1
     - A
     - stored-0 term at v_written0 (positive charges)
     - cell
   * - v_leak1_wbl0, v_leak1_wbl1, v_leak0_wbl0, v_leak0_wbl1
     - V
     - level change that multiplies each term by e
     - cell
   * - i_read_a, i_read_b, i_read_vt
     - A/V^b, 1, V
     - read current against the storage node level
     - read
   * - t_develop
     - s
     - read wordline rise to fall through vdd/2
     - timing, read
   * - trim_step
     - V
     - REF shift of one trim code
     - reference generator
   * - latch_delay
     - s
     - rising clock edge of a read to DOUT
     - timing
   * - ref_error
     - V
     - error added to REF, 0 from the bench
     - none
   * - offset_sigma, offset_seed
     - V, 1
     - amplifier offsets, 0 and 1 from the bench
     - none
   * - cal_drop, cal_drop_slope
     - V, V
     - REF drop of a calibration read at code 8 (d), and its change a code
     - search terms
   * - offset_shift
     - V
     - systematic offset shared by every amplifier, positive raising the REF it needs to latch a 1
     - search terms
   * - one_line_shift, one_line_sigma
     - V, V
     - stored-1 data line minus its developed level, nominal and spread
     - search terms
   * - first_cal_error, first_read_error
     - V, V
     - REF error of the first calibration or normal read after a write
     - search terms
   * - swap_shift, swap_sigma
     - V, V
     - residual threshold of a swapped-input read, nominal and spread
     - search terms

Block runs
----------

``clire_meas.model.write_parameters(header, netlist, corner, vdd, folder)`` runs the block simulations in ``folder`` and writes ``folder/clire_model.params``. The header sets the models, temperature and ``vdd``, and the netlist holds the cells in ``clire_meas.model.CELLS``. The decks are typed by ``clire_meas/model_decks.py``. Every read line carries the macro's loads outside the array (a sense amplifier, the matching load and the develop load on a data line, eight amplifier inputs and three develop loads on a half), and each array net carries the wiring that the extraction of the drawn array gives it, read from ``build/spice/clire_array_slice.spice``.

.. list-table::
   :header-rows: 1

   * - Run
     - Circuit
     - Gives
   * - timing
     - clock buffer, write pulse, read phase and sense timing around the timing column (three timing cells, thirteen idle cells, the detector), a read row of 24 cells, sixteen amplifiers and the reference generator; two read cycles
     - develop, share and isolation delays, clock to DOUT, write pulse width
   * - read
     - twelve array columns, each with its idle rows, precharge and loads, written from write bitlines at 0 to vdd, then read once with the timing run's develop; a probe line ramped with the precharge off
     - written levels, read current against the level, c_bitline
   * - cell
     - cells in their hold bias with the storage node forced, swept from 60 mV below the written 0 to 100 mV above the written 1 (gmin 1e-18 S), and a ramped node
     - leakage fit, c_node
   * - reference generator
     - the deck of ``benches/refgen.sp``
     - trim_step

The read current is taken as the swing of each column above that of the written 0, times c_bitline, over the develop, and is fitted where a column swings 10 mV or more. The two leakage terms are fitted to the sweep by least squares weighted by the current's size.

Model bench
-----------

The bench ``model`` in ``signoff/clire.toml`` (``python3 -m clire_meas.model``) runs at ff_hot at 1.62 and 1.98 V. After the block runs it finds two retention times, each the longest hold after which a word in row 5 and its inverse in row 4 still read with 50 mV between read bitline and reference, every write bitline held at the level opposite to row 5's bit.

The model's is found by ``model/clire_retention_tb.sv``: the start-up search, the two writes, then reads of row 5 every 10 us (ten times longer while no read fails, three times at most), and 50 reads across the bracket. The transistors' is found by a hold run of the smallest circuit that holds the cell, its bitlines, the replicas and the share: a column holding a 1 and one holding a 0 in rows 5 and 4, three R0 and three R1 columns on the halves, the other cells of both rows on the wordlines, the idle rows, the precharge, the loads and the reference generator at code 8, driven through the wordline, write and replica drivers. It is read at 15 holds from a quarter to twice the model's figure, densest near it, and reads again at eight holds across the bracket where the bracket is wider than 6% of its end. Each read precharges, develops row 5 for the timing run's develop, shares the halves as the timing run does after the wordline falls, and takes the margin at the isolation instant. The hold run uses gmin 1e-15 S.

.. list-table::
   :header-rows: 1

   * - Figure
     - 1.62 V
     - 1.98 V
   * - retention_us (model)
     - 834 us
     - 1487 us
   * - transistor_retention_us (schematic cells)
     - 882 us
     - 1446 us
   * - retention_error_pct
     - 5.4
     - 2.8
   * - t_develop_ns
     - 1.33
     - 0.81
   * - c_node_ff
     - 7.58
     - 8.09
   * - v_written1_v
     - 0.974
     - 1.276
   * - i_leak1_wbl0_pa
     - 2.82
     - 3.48
   * - CPU time of the run
     - 1.8 min
     - 1.9 min

The figures are from ``signoff sim signoff/clire.toml model --corner ff_hot --samples 0``. They are the schematic cell with the extracted array's wiring on its nets, not the extracted cell. The rows are model_retention (the specification's 20% agreement) and the project's model_retention_time (the model's retention, at least 10 us).

Limits of the model
-------------------

The model leaves out the coupling of the read wordline into the storage node, the precharge and wordline kicks on the lines (the read run's written-0 swing is taken off the read current instead), mismatch between the replica cells, and the share switch's charge, which the trim removes in the macro. The bench's hold run carries the share and sits at code 8, where REF lies 0.4 to 4.3 mV above the midpoint of the two data lines at ff_hot. The loads that the decks hang on the read lines are typed in ``clire_meas/model_decks.py`` after ``spice/clire.spice``, so a change to the macro's loads must be made in both.

Planted fault
-------------

``tests/faults/write_device_native.patch`` draws the write device as the kit's native 5 V nfet at 8 um. The model bench, run on a patched copy with ``signoff sim``, gave a model retention of 0.51 us at 1.62 V and 0.68 us at 1.98 V, and model_retention_time caught it. The transistors held 0.92 us at 1.98 V and missed the margin at their first read, after 0.71 us, at 1.62 V.

Model of the start-up search
----------------------------

``make search-model`` runs the start-up search against the core over 1000 fixed-seed samples at each corner and writes ``doc/search_model.rst`` and ``doc/search/search_model.csv`` (``python3 -m clire_meas.search_model run``, about 90 CPU seconds, two Icarus runs at once). The testbench ``model/clire_search_tb.sv`` holds ``clire_model``, whose search is the unmodified control logic, and a second core that the candidate detectors drive directly. One Icarus run takes every sample of a corner. For every sample it loads the sample's terms into both cores, runs each detector, then writes row 5 and reads it twice at the searched code. The first of those reads is the judged read and the second is taken as e_norm at the searched code.

The terms are in ``records/search_terms.toml``, one table a corner, each with its value, whether it is an estimate and its source. The untrimmed error, the judged-read term, the 16 offsets, the 16 stored-1 line errors (a nominal shift, a part shared by the row and a part of each line) and the 16 swap residuals are drawn per sample from one set of standard normal draws, which every corner and every detector shares. The cell parameters are round values near tt with no leakage, because rows 0 and 1 sit at one level with their replicas and a node moves well under 0.1 mV in a search.

.. list-table::
   :header-rows: 1

   * - Term (mV)
     - Enters the core as
   * - step_mv
     - trim_step
   * - d_mv, d_slope_mv
     - cal_drop, cal_drop_slope (e_cal = e_norm - d)
   * - offset_shift_mv, offset_sigma_mv
     - offset_shift, offset[i]
   * - line_shift_mv, line_shared_sigma_mv, line_sigma_mv
     - one_line_error[i]
   * - first_cal_mv
     - first_cal_error
   * - judged_mean_mv, judged_sigma_mv
     - first_read_error
   * - untrimmed_mean_mv, untrimmed_sigma_mv
     - ref_error
   * - swap_shift_mv, swap_sigma_mv
     - swap_error[i]
   * - half_step_mv
     - recorded only, since d already holds the half step

The best code is the one whose later normal read lies closest to the replica midpoint. The candidates other than the present detector are behavioural models of detectors, not product logic. A detector with a resized half step moves d by the capacitor's change, and one sized at tt moves it by tt's change scaled with the step.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Reads for each bit
     - The bit is cleared when
   * - rtl (the control logic), stored0 (its behavioural copy)
     - row 0
     - more than 8 of 16 outputs are 1
   * - rows01 (the former control logic)
     - row 0, row 1
     - more than 16 of 32 outputs are 1
   * - swap
     - row 0, row 0 with swapped inputs
     - more than 16 of 32 outputs are 1

A conditioning read is a read of row 0 (and of row 1 for rows01) at code 8 before bit 3, whose votes are ignored. Every procedure writes rows 0 and 1 first and spends one cycle counting each bit's votes, as the control logic does, and prints its cycles to READY. The behavioural copy of the present detector must give the control logic's code in every sample, and the core's later read must equal e_norm at the searched code, or the run fails. The record gives, for each corner and detector, the searched minus the best code, the percentiles of the error after the trim, its count above 15 mV, and the worst of 30: the largest magnitude of each consecutive group of 30 samples, as their median, their worst and the share of groups above 15 mV.

A CSV of transistor samples (columns sample, corner, searched_code, best_code, trimmed_signed_mv and untrimmed_signed_mv) is compared, code by code, with the model's present detector at the same corner. ``doc/search/transistor_samples.csv`` is taken when it exists. Until then ``doc/search/mismatch_inferred.csv`` stands in, which ``python3 -m clire_meas.search_model infer`` derives from the mismatch record by inferring each sample's codes from its trimmed and untrimmed errors.

The model has no read-to-read noise, so further reads of row 0 repeat the same votes, and a majority over several row-0 reads equals one read. Row-0 and row-1 reads use the same offsets. The 16 to 16 tie of a swapped pair keeps the bit, and it spans the smallest of the amplifiers' thresholds on either side, so with identical amplifiers the pair decides at the magnitude of the shared offset.

Records
-------

``make model-records`` runs the model alone over temperature and over the trim span, with parameters from the block runs at each point, and writes ``doc/model_records.rst``.
