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
