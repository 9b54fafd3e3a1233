Design review
=============

The plan of the macro was reviewed before any circuit was drawn. Each finding below is a case worked through the plan that breaks it, with the fix that the plan then took and the run that shows the fix in the first cut. The first eleven came from the review of the first plan, the next four from a second review of the revised plan, and the last eight from the review of the first cut. Where a finding is not closed yet, the row says so and the figure stands in ``signoff/pending``.

The figures of the first two tables come from the first cut's schematic with estimated wire loads, and those of the third from the reworked macro with its extracted array. Each names the bench and corner that made it. Runs marked CI are from ``signoff run signoff/clire.toml``, the others from ``signoff sim`` of one bench at one corner.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, and state in the first cut
   * - DR1
     - serious
     - A separate precharged REF line joined to the replica bitlines follows the midpoint with a loading factor of about 0.6. After a 10 us hold at ff_hot and 1.62 V the fresh 1 swing has fallen to about a third, REF sits too low by 0.6 of the midpoint's shift, and a held 1 keeps only 6 to 30 mV against the required 50 mV.
     - No REF line of its own. REF is split into two halves, REF_A on the replica-0 read bitline and REF_B on the replica-1 read bitline, each with three replica cells a row, so that each half develops as a data bitline does and the share gives the midpoint after any hold.
     - Retention bench at ff_hot, 1.62 and 1.98 V (rows retention_margin, retention_bits), which also prints REF minus the midpoint after the hold (reference_error_mv). Met in the first cut: after 10 us the worst bit keeps 226 mV at 1.62 V and 352 mV at 1.98 V, all 16 bits are read, and REF sits 11 and 15 mV above the midpoint.
   * - DR2
     - serious
     - A 60 pA leakage budget lets a 2 fF node droop 300 mV in 10 us, which halves the read device's overdrive at ff_hot and 1.62 V and leaves 43 to 68 mV of margin before any offset.
     - Droop budget of 100 mV in 10 us (20 pA at 2 fF) and 200 mV in 20 us, and a retention margin target of 100 mV.
     - Cell bench at ff_hot, 1.62 and 1.98 V (project rows cell_droop_one and cell_droop_zero). Met: a stored 0 rises 92 mV and a stored 1 falls 4 mV in 10 us at 1.98 V, 73 and 3 mV at 1.62 V.
   * - DR3
     - serious
     - The latch kicks each input by 0.5 to 1 fC when it fires. REF carries sixteen inputs and would sit 70 to 150 mV low during integration, differently in calibration reads, so the trim could not learn it.
     - Matched PMOS isolation switches on both inputs of every amplifier, opened before SAE rises, and calibration reads that are normal reads in every respect.
     - Read access bench at ss_cold with all-zeros, all-ones and single-one words (64 bits read correctly, sign-off sim at ss_cold), and the pattern bench at every corner. The offset bench shows the kick of the switches falling equally on both gates. Closed at the corners run so far.
   * - DR4
     - serious
     - Timing cells tied through their write device settle 0.2 to 0.38 V above a written 1, so at ss_cold four of them discharge the timing bitline like ten to sixteen data cells and the develop stops at about 100 mV.
     - The timing cells are written in every high phase by a copy of the row driver with the write pulse's width and their write bitline at vdd.
     - Read access bench at ss_cold prints the fresh 1 swing when RWL falls (project row develop_swing, 250 to 400 mV). Met: 287 mV, with a develop of 1.36 ns.
   * - DR5
     - serious
     - The clock edge that ended the write pulse also released the replica write bitlines and the data latches while WWL was still above threshold, so every write pulled R0 towards 1 and R1 towards 0.
     - A self-timed write pulse that ends at least 1 ns before the next rising edge. No data write bitline moves before that edge, and the replica drivers return to their idle levels only after WWL is low.
     - Pattern bench at every corner with back-to-back writes prints the write pulse end to the next edge (project row write_pulse_end, at least 1 ns) and the time from WWL below a tenth of vdd to the first write bitline move (project row write_bitline_hold, at least 0). Met at every corner: the pulse ends 3.1 ns (ss_cold) to 6.0 ns (ff_hot) before the edge, and the first write bitline moves 0.59 ns (ff_hot) to 1.03 ns (ss_cold) after WWL is low.
   * - DR6
     - serious
     - With a 2 fF input the pair offset is at best 15.5 mV, and a sign-only search averaged over two comparators leaves 4 to 7 mV rms plus up to a step, so one of 30 samples exceeds 15 mV with a probability of 12 to 55%.
     - Each calibration decision is the majority of the 16 data amplifiers, a half-step capacitor stepped in calibration reads makes the search round, and the amplifier offset sigma is held to 12 mV with inputs of at most 3 fF.
     - Reference bench over 30 mismatch samples at tt (row reference_error) and offset bench over 30 samples (row latch_offset_sigma, printed). Open: the offset sigma is 11.5 mV with inputs of 2.8 fF, but after the trim 17 of the 30 samples miss 15 mV (4 to 55 mV) against 18 to 20 mV at the reset code.
   * - DR7
     - serious
     - A 0.42/0.15 PMOS share switch takes about 0.58 fC. The calibration read closed only the R0 to R1 switch, so the normal read's second switch left about 27 mV after the trim.
     - Calibration reads use the same share switch and trim step as normal reads, and the share switch has half-size dummies.
     - Trim bench at every corner (row trim_code) and reference bench (row reference_error). Open: the searched code is within one step of the sweep at ss_cold and fs_hot only. The search sees both halves at one level, where a normal read shares a high half with a low one, and the low half is loaded less by its amplifier inputs, so REF sits about 18 mV above the midpoint in normal reads only (tt). At sf_cold the amplifiers also fail near 1.0 V in the all-1 phase (see the design failures).
   * - DR8
     - moderate
     - An 8 mV step on about 90 fF needs 0.4 fF, less than the kit's smallest capacitor (0.78 fF).
     - The unit is six 0.78 fF VPP capacitors in parallel in series with a seventh, about 0.61 fF switched across vdd, because the halves came out near 65 fF each. The node between them is reset to the rail that its plate moves away from. The half step is a unit with three of its six plate capacitors held on vdd.
     - Trim bench at every corner (project row trim_step, 6 to 10 mV) and reference generator bench (rows refgen_step, refgen_span, refgen_half_step). Met: 7.58 mV (fs_hot) to 9.24 mV (ss_cold) in the macro, span -62 to +52 mV at fs_hot and wider elsewhere, half step 0.498 to 0.504 of a step.
   * - DR9
     - moderate
     - A sign-only successive approximation ends on the last code on one side of the threshold, and averaging two such codes keeps the bias.
     - The half-step capacitor of DR6, stepped down in calibration reads.
     - Trim bench (row trim_code) and reference bench (row reference_error).
   * - DR10
     - minor
     - A share that closes while RWL is still falling lets a data 1 keep falling while the shared node falls at a fifth of the rate, an error of 4 to 8 mV.
     - The share closes about 200 ps after RWL falls, and the isolation switches open only after the share has settled.
     - Reference bench. The first cut also showed that a 1.0 um share switch had not settled when the isolation switches opened, so the switch was widened to 4.0 um (see the design failures).
   * - DR11
     - moderate
     - The whole CI was estimated at about an hour of wall time with about 1900 devices, five corners and 30 mismatch samples.
     - A budget of 15 CPU minutes for one bench run and 240 for the whole CI, measured in the first landing.
     - CPU time of every bench, recorded with the first landing. Missed: one macro bench run takes 7 to 17 CPU minutes (pattern 15 to 17), and the whole CI about 300 CPU minutes.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, and state in the first cut
   * - R2-1
     - serious
     - With writes to other rows in every cycle, a replica write bitline driven to its write level until the next edge keeps row 5's replicas fresh while its data cells droop, which costs most of a 50 mV margin. A retention bench with the clock stopped lets the replicas decay too and hides the loss.
     - The replica drivers take their write level only inside a window around the WWL pulse (WIN, about 0.8 ns longer than WWL) and hold R0WBL at vdd and R1WBL at 0 outside it, the worst level for each.
     - The window is in the circuit and the pattern bench measures it (row write_bitline_hold). The retention bench with writes holds row 5 for 10 us while row 4 takes the opposite data in every cycle (project row retention_writes, at least 50 mV). Met at ff_hot on a slice of the schematic: 117.2 mV at 1.62 V and 256.4 mV at 1.98 V, with the replica midpoint 0.5 mV below the mean of the data levels.
   * - R2-2
     - serious
     - Measured at latch enable, both replica bitlines sit at REF because the share has joined them, so the midpoint equals REF at any code and the error reads zero.
     - The midpoint is the mean of REF_A and REF_B after RWL has fallen and before the share switch closes (SHARE_N at 0.9 vdd). REF is taken where the amplifier inputs freeze, as the isolation switches begin to open (ISO at 0.1 vdd), which is the level that every amplifier holds at SAE.
     - Reference, trim and retention benches, all through ``clire_meas.reads``, with tests that give a known error of either sign. Fixed.
   * - R2-3
     - serious
     - A half carries eight amplifier inputs and a data bitline one, so with matching capacitors on the halves the ratio of a half to a data bitline is at least 4, not 3, and REF sits high.
     - The matching capacitors sit on the data bitlines and the timing bitline, not on the halves.
     - Cell bench prints half_ratio (project row half_ratio, 2.94 to 3.06). Met at every corner: 2.96 (ff_hot) to 3.01 (ss_cold). Each data and timing bitline carries a 1.0/0.7 nfet gate and two 0.78 fF kit capacitors.
   * - R2-4
     - serious
     - A decision of the search must be latched, counted and registered within about 4 ns of the slow corner's amplifier outputs, and neither ngspice nor the flow would see a miss.
     - The amplifier outputs of a calibration read go straight into a capture register at the end of the read's cycle, about 4 ns after they arrive at the slow corner, and are counted and decided in the cycles that follow. The first cut gave each read two cycles and timed these paths as two-cycle paths.
     - Trim bench at every corner (rows trim_settle and trim_code), and the flow bench, which times ``sense`` into the capture register as a one-cycle path at the slow and fast corners.

Review of the first cut
-----------------------

The first cut was reviewed against its own waveforms, with diagnostic copies of the macro at tt. Its findings and the runs that now cover them are below. Figures are from ``signoff sim`` of one bench, on the extracted array where the bench is a macro bench and on the schematic slice for the reference bench, with the tolerances of ``signoff/clire.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - FC1
     - serious
     - REF after the trim was worse than before it, and the mean of the halves rose about 13 mV while the share switch closed.
     - Probes of the REF-side amplifier inputs and of each half's charge placed the rise in the share switch and its dummies (channel charge that depends on each half's level, and devices in two width bins) and in ISO's edge coupling through the isolation channels, not in the inputs, which returned as much charge as they took (see the design failures). The share switch and dummies are now one finger size with level compensation, the halves settle before isolation, and the error is taken on the amplifier inputs.
     - Reference generator bench at every corner (rows refgen_share_spread and refgen_settle, met) and the reference bench. With linear capacitors in place of the REF inputs the halves sit 1.42 mV above the midpoint at isolation against 3.05 mV with the inputs (tt, code 8). reference_error is still missed in 3 of 30 samples (0.27 to 25.6 mV after the trim, 5.6 to 9.9 mV at the reset code, clean-clone CI), because the calibration reads, with both halves at one level, see REF about one code lower than a normal read does (see FC4).
   * - FC2
     - serious
     - A fresh 1 swung 0.55 V at tt and the PMOS read-line switches lost their overdrive near 1.0 V at sf_cold.
     - A wordline kill from the timing detector, develop loads that double every read line and three timing cells bound the swing, and the share switch is sized for the lowest level of any corner.
     - Pattern bench at every corner (project rows develop_swing_low and develop_swing_high) and the offset bench at three common levels. The pattern reads 512 bits at every corner. The swing rows are missed: 189.5 mV at fs_hot and 197.6 mV at ss_cold, 430.0 mV at ff_hot (in ``signoff/pending``). Every corner resolves 5 mV at 1.2 V.
   * - FC3
     - serious
     - REF was taken on the lines with the isolation switches still on, and their turn-off kicked each input by a level-dependent amount.
     - The reference error and the margin are taken on the amplifier inputs as SAE begins to rise, referred to each bitline as the cells left it, with the midpoint of the halves after RWL has fallen and before the share. The isolation switches are driven by a local buffer in each amplifier, with SAE boost capacitors on both gates.
     - ``clire_meas.reads`` for the reference, trim and retention benches, tested with unequal kicks of both signs. The offset bench holds the systematic offset at three levels (project rows sense_offset_vdd, sense_offset_fresh, sense_offset_low): met at 1.2 V, missed at vdd at tt and the hot corners (up to 10 mV) and at the fresh level at ff_hot.
   * - FC4
     - serious
     - The search rounded twice, once in each phase and again in the mean of the two codes.
     - Each code bit is decided on a read of an all-0 row and a read of an all-1 row together, by the majority of 32 amplifier outputs, so the half step rounds once.
     - Trim bench at every corner (rows trim_settle and trim_code) and the reference bench over 30 samples. The search takes three cycles a bit, settles in 12 to 15 cycles and lands within one code of the sweep's best at every corner (met).
   * - FC5
     - serious
     - CI took 58 minutes and 282 CPU minutes, beyond a 2-core machine's 120 minutes.
     - Device bypass in the macro benches, xtrtol 3 (1 for the reference bench) and reltol 2e-3 for the benches whose figures are bits, edges and charge, a 20 ns step ceiling through the retention holds, the sampled reference bench on a slice of three rows, a search of three cycles a bit, the power bench at the forced reset code and a mismatch sample of the offset bench at one level.
     - The CPU time of every bench run, recorded in the README. Every bench run is within 12 CPU minutes (the pattern bench 10.6 to 11.3). Not closed: the whole clean-clone CI takes 212 CPU minutes against 180, a third of it in the 30 reference samples (see the README).
   * - FC6
     - moderate
     - The half-step node was clamped below ground by its reset nfet, so the half step was 0.18 to 0.26 of a step.
     - The half step is a trim unit with half its plate capacitors on vdd, reset to vdd, the rail its plate moves away from.
     - Reference generator bench at every corner (project row refgen_half_step, 0.4 to 0.6). Met: 0.499 to 0.501, and a planted fault that resets the half-step node to vss is caught by this row.
   * - FC7
     - moderate
     - The halves were 10 mV apart when the isolation switches began to open.
     - Two more long stages between the share and the isolation, and a share switch doubled with the halves.
     - Trim bench at every corner (project row halves_apart, within 2 mV) and the reference generator bench (refgen_settle). Met: -0.04 to +0.09 mV at isolation.
   * - FC8
     - moderate
     - Kickback from sixteen amplifiers on the joined halves against one on each data bitline.
     - The inputs stay isolated and the swing is bounded.
     - Read access bench with 0x0001 and 0xFFFE at ss_cold and ff_hot (project row read_access_bits, 96 bits). Met at both.

Review of the drawn array and the search
----------------------------------------

The landed macro was reviewed with the trim bench's waveforms at tt, on nominal devices and on three fixed-seed samples, saving every amplifier's inputs. Let e_norm(c) be a normal read's reference error at code c, e_cal(c) the same in a calibration read of row 0, and d = e_norm(c) - e_cal(c). The findings below are closed in two steps. The first makes the benches that judge the search trustworthy and records what every calibration read sees, and the second repairs the search. Rows that the repair of the search closes say so. Figures marked converged come from the trim bench at a relative tolerance of 1e-4 without device bypass (see the design failures), and the 30-sample figures from ``signoff sim signoff/clire.toml reference --corner tt --samples 30`` on the schematic slice at the reference bench's own tolerance.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, and state
   * - SR1
     - serious
     - The search rounds about 1.2 steps high. It decides at the calibration level, where the amplifiers' own offset and a level-dependent injection add to the half step, so d exceeds the half step.
     - The search's decision point must be the normal read's, with the offset at the calibration level bounded and the half step sized against d at every corner. This belongs to the repair of the search.
     - The trim bench prints every calibration read's code, row, votes, error and mean input, and d at each code that the search visits (``cal*_d_mv``), and the row trim_code. Converged, on nominal devices: d is 7.9 to 9.0 mV at tt and 9.2 to 10.8 mV at ff_hot on the later reads, against a half step of about 3.7 mV, and the search takes 8 at both corners where the best code is 7 at tt and 6 at ff_hot, so trim_code is missed at ff_hot (pending). Open until the search is repaired.
   * - SR2
     - serious
     - A row-1 calibration read compares the data cells with the replica cells of their row, so its votes follow the cells' read current, not the reference.
     - Decisions on lines that carry no cell current, for instance stored-0 reads. This belongs to the repair of the search.
     - The per-read record gives each read's data lines against the halves' midpoint at the share (``cal*_line_mean_mv`` and the per-amplifier CSV). Over the 30 samples the mean of the 16 lines in a row-1 read sits -7.8 mV from the midpoint on average, with a sigma of 17.7 mV over samples (-35.7 to +32.0 mV), and the lines of one sample spread with a sigma of 34.5 mV. The model of the search carries these terms. Open until the search is repaired.
   * - SR3
     - serious
     - The voters' offsets at the calibration level spread wider than the offset bench showed, and their common threshold wanders by sample.
     - Budget the voters' centre within the search's error, and narrow or cancel the voters' spread at the calibration level, for instance with swapped-input calibration reads. This belongs to the repair of the search.
     - The voters' threshold of each sample is fitted on its row-0 reads (``scripts/search_records.py``, a normal of one centre and one spread through each amplifier's bounds). Over the 30 samples the centre is +1.3 mV in input terms on average with a sigma of 4.2 mV over samples (-5.9 to +12.0 mV), and the spread 15.7 mV on average (9.0 to 30.0 mV). The offset bench now measures eight amplifiers of one half at the calibration level (RR1). Open until the search is repaired.
   * - SR4
     - moderate
     - The first calibration read after the writes, and the first normal read after a write, err differently from later reads.
     - Find what the writes leave on the lines, or condition with a read that decides nothing. This belongs to the repair of the search.
     - The per-read record and the reference bench's two reads at the searched code. Converged at tt: in the first calibration read the data lines sit 4.2 mV above the halves at the share (0.1 to 0.3 mV in later reads) and the amplifiers' mean input is -6.0 mV, about 5 mV below what a later read at code 8 would give. The judged read errs 2.2 mV above a later read at the same code (tt, converged), and 1.5 mV above it on average over the 30 samples (sigma 0.9 mV). Open until the search is repaired.
   * - SR5
     - moderate
     - CI takes 225 CPU minutes against 180, a third of it in the 30 reference samples at xtrtol 1.
     - A search that decides with margin, then the reference bench at xtrtol 3 if its codes and figures agree with xtrtol 1. This belongs to the repair of the search.
     - The CPU time of every bench and of CI in the README. Open: the clean-clone CI of commit 0eff01b took 298.5 CPU minutes and 43 min 6 s of wall time (277 CPU minutes at commit 1052b90), more than before, because the trim bench now runs converged on the slice (57 to 71 CPU minutes) and the offset bench holds eight amplifiers at two levels (53 to 54).
   * - SR6
     - serious
     - The trim bench's sweep carried several mV of integration error, so the best code that trim_code compares with moved with the tolerance.
     - The trim bench runs on the slice with the extracted wiring at the XSPICE default tolerance, a relative tolerance of 1e-4 and no device bypass, and reads codes 7 and 8 again after the sweep.
     - Project row trim_dnl (every step between codes 4 and 12 within half a mean step of the mean step) at every corner, and the convergence record in the design failures. Closed: the DNL is 0.017 (ff_hot) to 0.060 LSB (fs_hot), and codes 7 and 8 read again agree with their first reads within 0.45 mV at every corner (``signoff sim signoff/clire.toml trim`` at each corner). The converged sweep moves the best code at ff_hot to 6, two codes from the searched 8, so trim_code is now missed there (see SR1).
   * - RR1
     - serious
     - The offset bench loaded each amplifier with values from before the develop loads, and its mismatch samples ran the fresh level alone.
     - The offset bench holds the eight amplifiers of one REF half with the macro's loads and samples the calibration level too.
     - Offset bench at every corner and over 30 samples (rows sense_offset_vdd, sense_offset_fresh, sense_offset_low, latch_offset_sigma, and the printed latch_offset_cal_sigma). Closed for the bench: amplifier 0's offset at vdd is 0.37 to 3.15 mV (ff_hot), against 1.3 to 10.0 mV on the former loads, so sense_offset_vdd is missed by 0.15 mV at ff_hot, inside the bench's integration error, and sense_offset_fresh is met at every corner (at most 1.24 mV). Over 30 samples at tt the latch offset sigma is 14.7 mV at the fresh level and 18.3 mV at the calibration level (12.0 and 14.5 mV without sample 30, whose amplifier 0 lies at 62 mV), and the eight amplifiers of one half spread by 8.2 to 24.2 mV with their mean at +1.5 mV on average and a sigma of 4.2 mV over the samples (``signoff sim signoff/clire.toml offset``, schematic).
   * - RR2
     - serious
     - The figures that the repair is sized on carried about 3 mV of method error.
     - Convergence shown against a tighter integration before anything is sized, and the DNL row as the sweep's standing check.
     - The convergence record in the design failures (``make convergence``). Closed for the trim bench: at tt and ff_hot trapezoidal and Gear integration at a relative tolerance of 1e-4 agree within 0.17 mV on every e_norm, e_cal, mean input and d, and two reads at one held code within 0.5 mV. On nominal devices the votes of every calibration read are 0 or 16, so the votes' threshold is only bracketed there (between -6.0 and +5.4 mV of input at tt), and the offset bench gives it at the calibration level. The reference bench at its own tolerance reads 1.4 to 2.0 mV from the same deck at 1e-4 (tt, nominal), which the repair of the search must take into account (SR5).
   * - RR3
     - serious
     - The read that is calibrated is not the read that is judged.
     - Remove what a write leaves on the lines, or calibrate on the judged read's conditions. This belongs to the repair of the search.
     - The reference bench prints the searched code, the judged read and a later read at the same code (``searched_code``, ``trimmed_signed_mv``, ``later_signed_mv``). Open until the search is repaired.
   * - RR4
     - moderate
     - Larger input pairs cost input capacitance, half balance and read access.
     - Prefer cancellation by swapped-input calibration reads. This belongs to the repair of the search.
     - The model of the search records swapped-input candidates (``make search-model``). Open until the search is repaired.
   * - RR5
     - serious
     - The benches' start-up wait was a fixed 16 cycles, so a longer search would leave them judging a row that was never written.
     - The wait follows the control logic's last search step, and every macro bench fails on READY low at its first access or on a wrong judged word.
     - Tests of every macro bench's post script with READY late and with a wrong judged word. Closed.
   * - LM2
     - serious
     - At fs_hot with mismatch, row-1 votes that followed the cells took the search to code 5, REF 17 to 23 mV low.
     - Decide on row-0 reads alone.
     - pattern_mismatch_hot prints the code and REF. reference_error and trim_code stay open.
   * - LM3
     - moderate
     - The documents took the flow's 0.814 mW estimate of the logic (activity 0.1 on every input) as a miss of the 0.6 mW row.
     - Call it an estimate.
     - The logic under the power pattern is not simulated; power_with_logic stays pending.
