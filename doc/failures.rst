Design failures
===============

Each failure met while the first cut was brought up is kept here with its cause and fix. Figures are from the schematic, at the bench and corner named.

Circuits
--------

Replica write drivers inverted their data
   The replica driver had three inverting stages after its mux, so R0WBL and R1WBL carried the inverse of REP0 and REP1 and of their idle levels. A search at tt wrote the replicas with 1 in the all-0 phase. The driver now has two stages.

Data write driver lost to its keeper at ss_cold
   The always-on keeper of the write driver's latch held the latch node at 0.56 V against the transmission gate at ss_cold, 1.62 V and 0 C, so no data 1 was written. The keeper is now switched off by a transmission gate while the latch is transparent.

Read current of the first cell was too high
   With MS at 0.6/0.6 and MR at 0.42/0.15 the cell read about 40 uA at tt and a fresh 1 swung 1 V in 0.6 ns, because the develop is ended by a loop of about 0.5 ns after the timing bitline trips. At that swing the halves shared about 100 mV away from their midpoint, because the amplifier input gates load the low half less than the high half. MS is now 0.42/1.0 and MR 0.42/0.5, and the fresh 1 swing is 0.67 V at tt, 0.93 V at ff_hot and 0.39 V at ss_cold (short read bench).

Stored 0 rose past the droop budget
   With MW at 0.42/0.25 and a 2.3 fF storage node, the fall of WWL left a written 0 at -0.17 V, and MW then pulled it back up through a WBL at vdd. The stored 0 rose 221 mV in 10 us at ff_hot and 1.98 V against 100 mV (cell bench). MW is now 0.42/0.20 and MS 0.65/1.55, so the node is 5.6 fF, the written 0 starts near -0.09 V, and the rise is 92 mV.

Share switch had not settled at isolation
   A 1.0 um share switch left REF_A and REF_B 240 mV apart when the isolation switches began to open 0.2 ns after the share (tt), so amplifiers 0 to 7 and 8 to 15 saw different references. The switch is now 4.0 um with 2.0 um dummies, and the halves are within 10 mV at isolation.

Trim step too small
   Two 0.78 fF capacitors in series gave a 3.8 mV step and a span of -24 to +33 mV at tt (trim bench), because the halves are near 60 fF each instead of the planned 45 fF. The unit is now one 0.78 fF capacitor.

SR latch repeated its last decision
   In the first sense amplifier the latch outputs drove the upper device of each NAND stack, so the held state loaded OUTP and OUTN unequally and the amplifier gave Q = 0 from -40 to +40 mV (offset bench, tt). The outputs now drive the grounded device of each stack, and all SR latch devices are 0.42 um wide, which leaves less than 1 mV of hysteresis.

Isolation switch kick and input capacitance
   Isolation switches of 0.84 um kicked both gates about 250 mV and gave a 3.05 fF input. They are now 0.42 um, and the input is 2.8 fF with the final input pair.

Offset sigma above 12 mV
   An input pair of 1.26/0.2 gave 15.3 mV sigma over 30 samples at tt, because the kit's mismatch grows quickly at small sizes. The pair is now 1.68/0.35, which gave 11.5 mV with the sign-off seeds.

Sense amplifier failed at a low common mode
   In the all-1 phase of the search both inputs sat near the level of a fresh 1, about 1.0 V at sf_cold, and the falling tail pulled the isolated gates down until both input devices were off before the latch decided, so every amplifier answered the same way. Two 0.78 fF kit capacitors in series (0.39 fF) from SAE to each isolated gate hold the gates up, with a 1.0/0.59 input pair. Every corner now resolves 5 mV at vdd, at vdd - 0.35 V and at 1.2 V (offset bench), and SAE to Q is 0.95 ns at 1.2 V and ss_cold.

REF inputs followed their half at isolation
   Eight isolation switches open onto each floating REF half but one onto a bitline, and on the slow global ISO edge REF rose 29 to 60 mV against 9 to 18 mV on a bitline while the switches still conducted (a probe copy of the read access bench, ss_cold), so the REF inputs ended up to 20 mV above bitline inputs at the same level. A two-inverter buffer in each amplifier now opens both of its switches, and at tt the offset with both inputs at vdd fell from 13.4 to 4.1 mV. It is still 7 to 10 mV at the hot corners (open, ``signoff/pending``).

Boost raised the offset sigma
   On one version of the offset bench the SAE boost capacitors raised the sigma from 10.1 to 12.5 mV on the same draws. A later sizing of the regeneration pair (1.26/0.2) and tail (3.36 um) brought it to 11.1 mV there, but that version was not merged before the final corner runs. The amplifier in the macro gave 10.3 mV over the 30 sign-off samples of the offset bench as it is committed (CI run).

Gate-side dummies over-cancelled
   Minimum-size dummies on the gate side turned the isolation kick of +88 to +141 mV into -62 to -140 mV at tt, because a slowly opened switch sends most of its charge to the line, and a half-size dummy needs a switch twice as wide as the input budget allows. No dummies are used.

Pattern misses at ss_cold and fs_hot (open)
   On the final design the pattern bench reads 504 of 512 bits at ss_cold and 401 at fs_hot, while tt, ff_hot and sf_cold read all 512. At fs_hot zeros read as ones in most words of rows other than 0 and 2, with the bitlines 190 to 242 mV apart, so the amplifiers see the reference above the data-0 lines in those reads. Two timing cells raised the swing to 260 to 336 mV and still read 485 bits at fs_hot (512 at ss_cold and sf_cold), but SAE then came 5.8 to 6.1 ns after RWL rose at ss_cold, which puts read access past the 6 ns limit, so the design keeps three. The same reads on the schematic slice return all 16 bits, which points at the extracted array or the rows between, and the cause is not found yet. The first cut read 512 bits at every corner.

Fresh-1 swing varied 2.7 times across corners
   The develop ended six gates after the timing bitline crossed its detector, and that loop (0.45 to 1.15 ns) ran while the data bitlines kept falling at 0.23 V/ns (ss_cold) to 1.23 V/ns (ff_hot). A fresh 1 swung 298 mV at fs_hot and 795 mV at ff_hot at latch enable (swing runs on the schematic slice, xtrtol 7). A kill nfet on every read wordline, driven by the detector's own wide pfet, cut the loop to 0.26 to 0.86 ns (487 to 593 mV with four timing cells, 281 to 593 mV with three). A develop load on every read line, a kit MIM capacitor that doubles the line, halves the slope against the same loop: three timing cells then give 259 to 463 mV. Four timing cells gave 207 to 382 mV, a low-threshold detector 231 to 492 mV, and a weak reset nfet in the detector changed nothing. The design keeps three timing cells, the kill and the develop loads. On the final design the pattern bench gives 190 mV at fs_hot, 207 mV at ss_cold and 435 mV at ff_hot (CI run), so both bounds are still missed (``signoff/pending``), because a develop that ends on a logic delay cannot follow a slope that changes five times across corners.

Reference rose through the share (FC1)
   Zero-volt probes on the sixteen REF-side amplifier inputs of the first cut (schematic slice, tt, xtrtol 7) showed where the 13 mV rise of the halves' mean came from. Through the share the REF_A inputs returned 5.87 fC to their half and the REF_B inputs took 5.83 fC from theirs, so the inputs added no net charge (0.04 fC), although they lagged their lines by up to 49 mV and 81 mV while the share switch closed. The mean of the lines was +11 mV 0.14 ns after the share closed, before ISO moved, from the share switch and its dummies: the dummy on the high half releases more channel charge than the one on the low half, and the 4.0 um switch and 2.0 um dummies sit in different width bins. It was +20 mV where the bench took REF (ISO at a tenth of vdd) and +57 mV once the isolation switches were off, because ISO's edge couples through the channels of all sixteen switches into both lines and inputs before they open. The first cut's reference bench therefore took part of that common kick as reference error, and the sampled inputs, not the lines, are what the amplifiers compare. The fixes are at those causes: the share switch and dummies are now one finger size with level compensation (the reference generator's rows hold the split and same-level shares within 0.67 mV of each other at every corner), the halves are settled before isolation, and the error is taken on the amplifier inputs at latch enable. The diagnostic comparison of the review, repeated on the reworked macro (schematic slice, tt, code 8, ``signoff sim ... reference --corner tt --samples 0`` on the macro and on a copy with the sixteen REF inputs on a fixed node and a linear 22.4 fF capacitor on each half in their place), puts the mean of the halves 3.05 mV above the midpoint as the isolation switches begin to open with the amplifiers' inputs and 1.42 mV above it with the linear capacitors, against 18.7 and 3.5 mV in the first cut. Dead ends recorded in the review of the first cut, each a diagnostic copy at tt: trim capacitors removed 20.2 mV, tail precharged to vdd 16.5 mV, minimum CMOS transmission gates for isolation 17.4 mV, eight timing cells 17.8 mV, the last two together 16.9 mV.

Share not settled at isolation on the doubled halves
   With the develop loads the halves are about 140 fF each, and the 4 um share switch left them 55 to 71 mV apart as the isolation switches began to open (reference bench, tt). The isolation now waits two more long stages after the share, and the share switch and its dummies are doubled with the halves. The halves are within 0.2 mV of each other at isolation at every corner.

Share closed before the wordline fell
   Taking two of the four long stages out of the share delay, once the kill had shortened the loop, let the share begin to close 30 ps before RWL crossed vdd/2 in a read that followed another read (reference bench, tt). The share delay keeps its four stages and the two settle stages were added after the share instead.

Trim step too large
   One 0.78 fF capacitor on halves of about 65 fF gave 8.8 to 10.8 mV a code. The unit became six 0.78 fF capacitors in parallel in series with one onto the half, about 0.61 fF (7.6 to 9.2 mV in the trim bench before the develop loads). With the halves doubled by the develop loads the plate capacitors are tripled and the half-side one doubled, about 1.3 fF, for 6.1 to 7.7 mV in the macro's trim bench at every corner.

Half step clamped below ground (FC6)
   The half-step node, reset to vss, was driven below ground when its plate fell, and the reset nfet and its junction held it, so the half step was 0.15 to 0.20 of a step on the reference generator bench. The half step is now a trim unit with half its plate capacitors on vdd, reset to vdd, the rail its plate moves away from: 0.499 to 0.501 at every corner.

Share dummies in another model bin
   The 4.0 um share switch and its 2.0 um dummies fall in different width bins of the kit's models, so same-level shares were about 0.6 mV off. Every switch device is now the same 2.2 um finger.

Split share above the same-level shares
   The pfet channel and junction charge is convex in the line level, so a share with the halves 0.4 V apart sat 1.5 to 1.9 mV above the same-level shares at the hot corners. A long low-threshold nfet on each half with its gate on vdd bends the other way, and the split and same-level shares now agree within 0.67 mV at every corner.

Trim plates landed near the amplifier freeze
   Bits 1 and 2 of the trim stepped two gates after a late SHARE, about 0.27 ns after the share at ss_cold, where the amplifiers froze, and the span at fs_hot fell to +41.7 mV. They now step one gate after SHARE_N.

Reset devices fought returning plates
   The trim nodes' resets turned on at the rising edge before their plates had returned, which pushed nodes to 2.15 V and -0.22 V. Each reset now waits for its plate.

Stored 1s read as 0 at ss_cold with mismatch
   With the kit's mismatch on the whole macro at ss_cold (pattern bench, extracted array, seeds 1 and 2, project row pattern_mismatch) the macro read 508 and 497 of 512 bits. Every lost bit was a stored 1, and the worst lay 12.6 and 18.2 mV beyond its row's replica midpoint, where no trim code reads it, against 96.1 mV on its own side with nominal devices. A written 1 ends on the subthreshold tail of MW, so it follows MW's threshold almost one for one, and at 0.42/0.20 MW has the kit's widest threshold spread. A scratch Monte Carlo of 200 lone cells at ss_cold with ideal wordline edges (not kept) wrote 0.817 V with a sigma of 33 mV, and their read current spread with a sigma of 24 % (the weakest at 0.49 of the mean). With the storage node forced the read current spread 4.2 %, so MS and MR add little. At 0.63/0.30 the same run wrote 0.841 V with a sigma of 13 mV and a current sigma of 9.2 %. The larger channel of MW then left a written 0 at -0.18 V when the wordline fell as fast as before, and that 0 rose 162 mV in 10 us at ff_hot and 1.98 V against 100 mV (cell bench, at 0.63/0.35). The write wordlines therefore have their own driver, clire_wwldrv, whose weak pull-down (0.42/0.8) lets a wordline fall from 90 to 10 % in 1.3 ns at ff_hot and 1.6 ns at ss_cold (0.45 ns before), so the channel charge drains to WBL. A written 0 now starts at -0.08 V and rises 77 mV. With the slower fall the replica bitlines moved 0.06 to 0.8 ns before the wordline was low, so the replica write window now closes six long stages after the pulse instead of two. The cell is 2.61 um wide instead of 2.40 um. On the redrawn and extracted array both seeds read 512 bits, and the worst stored 1 keeps 55.3 and 45.6 mV on its side (108.0 mV with nominal devices), while read access at ss_cold improves from 5.85 to 5.57 ns because the higher 1 reads faster (clean-clone CI of commit c76f35b).

Search walked its code away under mismatch (SR2)
   The search decided each bit on a read of row 0 and one of row 1, by more than 16 of 32 votes. A row-1 read compares the data cells of row 1 with its replica cells, so its votes follow the cells' read current and not the reference. With the kit's mismatch on the whole macro at fs_hot (pattern bench, extracted array with the mended cell, ``signoff sim signoff/clire.toml pattern --corner fs_hot --samples 2``) it ended on code 5 with seed 2, where the shared REF sat 16.9 to 22.6 mV below the replica midpoints of the checked reads, on code 9 with seed 1 (+8.9 to +10.2 mV) and on code 12 with nominal devices (+29.3 to +31.3 mV, where the trim bench at its tighter tolerance finds 8). Every run still read 512 bits, because the mended cell keeps the stored 1s clear of the midpoint. The search now decides each bit on a calibration read of row 0 alone, whose lines carry no cell current, by more than 8 of its 16 votes, in two cycles a bit, and READY rises 11 cycles after the release. On the same three runs it ends on code 8 (+1.9 to +3.3 mV), 6 (seed 1, -15.5 to -10.0 mV) and 10 (seed 2, +15.4 to +17.2 mV). The error that is left follows the sixteen amplifiers' offsets at the calibration level (SR3), which this change does not address.

Layout
------

P implant slivers at the precharge row
   When Magic wrote the GDS it joined the p implants of the top row of substrate taps and of the precharge pfets with slivers under 0.38 um, 23 psdm.2 errors in the KLayout deck. The n-well moved up 0.1 um, to 0.62 um above the last ground rail.

Metal 2 enclosure of via 1 at track ends
   Ground tracks ended exactly at a via edge (Magic's full rules). The tracks run 0.16 um past the rail, and the timing column's TWBL segment 0.2 um past its last contact.

Dummy read track cut short
   The dummy column's read track started one row below the top, so the dummy cells' read contacts in the other rows were left off VDD, which Magic reported as a via enclosure error. The track now spans the column.

Benches
-------

Every macro bench ran its transient twice
   Under ngspice -b a deck with a .tran line and a run command in its control section simulates again after the control section ends, which doubled the CPU time and made the second pass's measures fail. Every deck now ends its control section with quit.

Reset cut off a read
   In the reference bench the reset that follows the untrimmed read was driven 5 ns after that read's rising edge, and the asynchronous reset cleared the read before the falling edge. The bench now idles one cycle between the read and the reset.

Trim bench hung in a clone under a path with capitals
   The trim bench writes its own deck and gave d_cosim the image's absolute path. ngspice lowercases the paths of XSPICE model parameters, so Icarus could not open the image. Some runs then stopped with "Unable to open input file" and others waited forever (a clean clone under a mktemp folder). The bench now links the image into its run folder under a lowercase name, as signoff does for plain decks.

Cell bench capacitance steps
   Charge integrals over 100 ps voltage steps were up to 14% off with a 50 ns step limit. The cell bench now uses 1 ns ramps and reltol 1e-4.

Cell bench on the extracted array took over ten CPU minutes a point
   The 20 us hold with gmin, abstol and chgtol far below their defaults ran on the extracted array and its 860 fF of wiring. The bench was split: the cell bench writes, holds and reads on the schematic slice, and the lines bench measures the read line capacitances and the half ratio on the extracted array in 25 ns.

Retention bench stepped at 1 ns through its holds
   A step ceiling of 1 ns made 20,000 steps of the two holds, 668 s of analysis at ff_hot and 1.62 V. With a 20 ns ceiling the same run took 216 s and gave 161.18 mV against 160.95 mV after 10 us and 149.94 against 151.60 mV after 20 us.

Trim bench lost its supply
   When the pin loads moved from macro.inc into loads.inc the trim bench, which copies macro.inc without its includes, lost the supply source and the pin loads, and ngspice found no subcircuit for the array, which is now a listed cell. The bench now appends loads.inc and lists the array among its cells, and a test checks both.

XSPICE truncation tolerance
   ngspice sets trtol to 1 for the whole circuit when XSPICE devices are present. On the reference bench at tt (schematic slice, one design state) the trimmed and untrimmed errors were 6.71 and 11.82 mV at that default (171 s), 7.45 and 11.89 mV with xtrtol 2 (146 s), 7.44 and 12.15 mV with xtrtol 3 (124 s), and 3.25 and 24.48 mV with xtrtol 7 (90 s), where steps of 0.3 to 0.65 ns crossed the wordline and share edges. A later comparison at tt on every bench that ran to its end, default against the tolerances now set, on the design before the develop loads were resized: retention at 1.62 V 127.0 against 120.0 mV after 10 us and 126.3 against 142.1 mV after 20 us, at 1.98 V 194.6 against 189.4 mV and 200.7 against 201.1 mV; read access 2.84 against 3.02 ns, develop 1.109 against 1.140 ns, fresh-1 swing 370.7 against 374.1 mV, RWL fall to SAE 1.25 against 1.37 ns, SAE to Q 0.40 against 0.44 ns, 96 bits in both; reference at the reset code 7.03 against 5.76 mV and after the search 7.99 against -3.03 mV, with the sixteen amplifiers' sampled references spread over 2 to 8 mV against 14 to 33 mV. At the default the 30-sample reference bench costs about 90 CPU minutes against about 66 with xtrtol 3, and a CI on two cores must finish in 120 minutes, so the reference bench keeps xtrtol 3 and its figure carries that uncertainty. The first six samples at the default on the final design gave 11.1 to 29.1 mV after the trim (8.5 to 10.7 mV at the reset code), so the row misses at either tolerance. The pattern, power and trim runs of that comparison were killed when the machine ran out of memory and were not repeated, so those benches are not compared. The cell, lines, offset, reference generator and retention-with-writes benches hold no XSPICE device, so the setting does not reach them (the offset and reference generator figures came out identical). xtrtol 3 is set for every bench, and the pattern, read access and power benches, whose figures are bits, edges and supply charge, set 7 in their own control sections.

Develop device kicked its half
   In the reference generator bench a lone develop pfet left the low half 30 to 47 mV off its target when it turned off. The develop is a transmission gate, doubled with the halves.

Offset bench hid the REF half
   Driving both lines through 1 kohm drained the switch charge, so the first-cut amplifier read -1.5 mV at vdd on that bench against +13.4 mV with floating lines. The bench then floated both lines, gave REF an eighth of a half and took ISO and SAE from clire_sensegen.

A failed measure gave a passing figure
   A .meas that took the largest of three delays printed 1 when one delay failed, so the enable-to-Q row read as met. The delays are now taken in the post script.

One level out of range voided a sample
   A sample whose offset at vdd exceeded the 40 mV staircase lost all its figures. That level is now left out of the sample and the others are printed.

Reference slice without the array's wiring
   The slice of the reference bench carried the wire estimates that the whole array had before its layout was extracted, 6 fF on a data read bitline and 12 fF on a half, against 8.2 fF and 26.3 fF in the extraction. The half then held less than three data lines, and a half holding ones fell 16 mV further than a data line holding a 1 (tt, no mismatch). The search trims REF onto the data lines of rows 0 and 1, so it moved REF about 8 mV above the replicas' midpoint, and the trimmed error was 29.7 mV against 12.8 mV with the extracted wiring (same run settings). make now extracts the drawn array's capacitance with Magic and the slices carry each port net's extracted wiring, lumped to ground. The slice of the retention bench with writes gets the same wiring, and its margins moved from 101.2 and 221.5 mV to 90.6 and 200.8 mV (ff_hot, 1.62 and 1.98 V).

Cell bench wrote with a shorter pulse than the macro
   The cell bench raised its write wordline for a typed 4 ns, against the 6.0 ns that clire_wpulse gives at ss_cold, and with the extracted wordline wiring the stored 1 came out at 0.7998 V against its 0.8 V row. The bench now takes the pulse from clire_wpulse, and the stored 1 is 0.822 V (ss_cold, 1.62 V).

Pattern misread at fs_hot from the truncation tolerance
   The pattern bench ran with xtrtol 7, and at fs_hot 111 bits read wrong, mostly zeros as ones. The amplifier inputs of a failing read were 32 mV apart on the right side 0.7 ns after SAE began, and X1, X2, OUTP and OUTN were moving the right way. Two reads whose waveforms agreed to 1 mV up to that point then resolved opposite ways, with steps of 0.1 ns or more through the regeneration. With xtrtol 3 the same bench read all 512 bits at fs_hot.

Reference figure inside the truncation error
   With xtrtol 3 the sixteen amplifiers of one run, identical but for their place, sampled references spread over 25.8 mV at tt with no mismatch, against 4.9 mV at the XSPICE default of 1, so the bench's figure sat inside the integration error. The reference bench on the slice at tt (no mismatch, extracted wiring, the search of the time with four cycles a bit) gave, untrimmed and trimmed, with the time of one run:

   ========================================  ==========  ===========  =============
   setting                                   untrimmed   trimmed      CPU
   ========================================  ==========  ===========  =============
   trapezoidal, xtrtol 1                     6.12 mV     6.90 mV      3 min 18 s
   trapezoidal, xtrtol 1, bypass             5.84 mV     0.01 mV      2 min 14 s
   Gear, xtrtol 1                            9.04 mV     10.46 mV     4 min 37 s
   Gear, xtrtol 1, bypass                    6.27 mV     10.49 mV     3 min 0 s
   Gear, xtrtol 3                            11.12 mV    7.02 mV      3 min 23 s
   Gear, xtrtol 3, bypass                    9.26 mV     -0.42 mV     2 min 36 s
   trapezoidal, xtrtol 3                     12.47 mV    12.82 mV     2 min 4 s
   trapezoidal, xtrtol 3, bypass             7.50 mV     16.34 mV     1 min 11 s
   Gear, xtrtol 7                            11.49 mV    1.86 mV      2 min 20 s
   trapezoidal, xtrtol 7                     7.87 mV     47.97 mV     1 min 37 s
   ========================================  ==========  ===========  =============

   The untrimmed error of the tighter settings lies between 5.8 and 9.3 mV, and the trimmed error moves by a whole code where a decision of the search sits near a tie. The reference bench now runs at the XSPICE default with device bypass. On the trim bench at tt with bypass, xtrtol 3 and 1 found the same code (7, the sweep's best) and searched errors of 2.29 and -1.39 mV (6.3 and 8.9 CPU minutes), and xtrtol 3 without bypass in CI gave 2.21 mV, so the trim bench keeps xtrtol 3 with bypass. On the pattern bench at fs_hot every setting with xtrtol 3 or 5 read all 512 bits: 14.5 CPU minutes without bypass, 12.4 with bypass, 10.5 with bypass and xtrtol 5, and 9.3 with bypass and reltol 2e-3, whose fresh-1 swings were 182 to 244 mV against 186 to 240 mV. The pattern, read access and power benches, whose figures are bits, edges and supply charge, run with bypass and reltol 2e-3. On the offset bench bypass moved the offsets at tt from 3.74, 0.68 and -0.38 mV to 3.77, -0.22 and -0.19 mV (vdd, fresh and low levels) and at ff_hot from 10.02, 3.95 and 0.89 mV to 9.11, 4.07 and 0.97 mV, and saved 15 per cent, but at sf_cold the line's staircase then rose by a step of 1.31 mV, which the bench rejects, so the offset bench runs without bypass. A step ceiling of 50 ps there in place of 10 ps moved the ff_hot offset at vdd from 10.0 to 24.1 mV and was not taken.

Replica 1 grew stronger with every write
   In the read access bench at ss_cold the half holding the replica 1s fell 242, 293, 307, 337, 345 and 355 mV in six reads of row 15, each after a write of that row, while a data 1 fell 241 to 253 mV. The write device leaves a 1 in its subthreshold tail, so a cell that is written 1 again and again climbs a little with each write, and the replica 1 cells are written 1 on every write of their row. REF at latch enable sank about 40 mV below the midpoint of the data levels. The replica write window now opens one stage after the write pulse, so each replica cell is first set to its bitline's idle level (0 for the replica 1s) and then written, and a replica 1 always starts from 0, as a fresh data 1 does. The half then fell 238 to 252 mV in the same six reads, and the access time moved from 5.84 to 5.85 ns.

Model hold run cut short by its stop time
   The model bench's hold deck printed its stop time with six significant digits, so a hold run of 1.67 ms stopped up to 10 ns early, before the last read's sample (1.62 V) or its wordline fall (1.98 V), and the bench failed once the retention moved past 1 ms. Every stop time of the model's decks is now printed with twelve digits, as their source times already were.

Amplifier offset at the top of the range
   At the vdd level the offset bench gave 10.0 mV at ff_hot and 7.0 mV at fs_hot against the 3 mV row. As the isolation switches open, eight of them dump charge onto each floating REF half, which rises three to four times as far as a bitline, and each REF input follows part of that rise until its switch is off. A pull-up of 1.68 um in place of 0.84 um in the local isolation buffer turns the switches off sooner and gave 9.0 mV at ff_hot, 6.0 mV at fs_hot and 2.7 mV at tt (3.9 mV at ff_hot on the fresh level), so it was not taken. The bench's own loads were the larger part of those figures (next entry).

Offset bench on loads from before the develop loads
   The offset bench loaded its one amplifier with an ideal 21 fF bitline and an eighth of a 63 fF half (7.9 fF), the cell bench's figures from before the develop loads, and its mismatch samples ran the fresh level alone. The charge that the isolation switches leave on the floating lines scales with the inverse of those loads, so the bench overstated the offset at vdd, which is the level of the search's calibration reads, and the latch offset sigma was not taken at that level. The bench now holds the eight amplifiers of REF_A, each on its own data line, and their eight isolation switches open together onto the floating half. Each line carries the kit devices that load a data line in the macro (the matching nfet, two VPP capacitors and the develop MIM capacitor), its sixteen read devices and its precharge device as drawn in the array, and the 8.19 fF of wiring that the array's extraction gives RBL0 to RBL7. The half carries its three develop capacitors, the 48 replica read devices and three precharge devices of R0BL as drawn, the 26.26 fF of extracted wiring of R0BL and the reference generator at code 8 in a calibration read. The share switch is held open, because both halves stand at one level in a calibration read. At tt a line holds 51.7 fF and the half 158.0 fF, against 51.7 fF and 156.3 fF in the lines bench on the extracted array.

   The eight thresholds of one sample lie tens of millivolts apart, and one staircase of 1 mV steps wide enough for all of them would cost about three times a sample's budget of 1.5 CPU minutes. The bench therefore runs twice. The first run steps every line together from -68 to +68 mV in 8 mV steps after the +100 mV check, at a step ceiling of 50 ps and a charge tolerance of 1e-16 C. From its decisions each line of the second run gets its own staircase of sixteen 1 mV steps, starting 12 mV below the first coarse step that its amplifier latched as 0, after the checks at +100, -5 and +5 mV. The offset comes from the second run and the resolution from the decisions of both. A slot takes 4 ns in place of 5 ns, so the lines are driven for 1 ns instead of 2 ns before they float, and the drive of REF is eight times that of a line. The lines then drift before isolation by an amount that follows the last decision, up to 0.4 mV apart between steps of the coarse run at the cold corners, so each step is checked to a quarter of its size. A mismatch sample runs the fresh and calibration levels.

   Figures of amplifier 0 (schematic, offset bench, ``signoff sim signoff/clire.toml offset`` at each corner with no mismatch, before at commit dbe2b54 and after at commit 3ac19fd). The eight amplifiers of one run agree exactly at every corner.

   =======  ======  ==========  ============  ==========  ============  =============
   corner   bench   vdd (mV)    fresh (mV)    1.2 V (mV)  input (fF)    SAE to Q (ns)
   =======  ======  ==========  ============  ==========  ============  =============
   tt       before  3.74        0.68          -0.38       2.83          none
   tt       after   0.98        -0.05         -0.04       2.83          0.61
   ss_cold  before  1.94        0.82          1.79        2.93          0.95
   ss_cold  after   0.37        1.24          1.17        2.93          0.94
   ff_hot   before  10.02       3.95          0.89        2.76          none
   ff_hot   after   3.15        1.13          0.16        2.76          0.58
   sf_cold  before  1.28        0.16          0.08        2.87          0.89
   sf_cold  after   0.59        0.45          0.36        2.87          0.87
   fs_hot   before  7.03        1.92          0.90        2.84          none
   fs_hot   after   2.36        0.33          0.33        2.84          0.69
   =======  ======  ==========  ============  ==========  ============  =============

   Every step 5 mV or more from the offset latched the right way at every level and corner, before and after. Where the table gives no SAE to Q delay, the -5 or +5 mV check at vdd latched the same way as the check before it. At ff_hot the offset at vdd still misses the 3 mV row by 0.15 mV. In a copy of the bench with that level alone and 0.1 mV steps, the decisions near the threshold alternated between 1 and 0 over about 2 mV, so each decision depends on the one before it, and the middle of that band moved from 3.4 to 3.0 mV when the step ceiling went from 10 ps to 5 ps. The figure therefore carries about 0.4 mV of integration error.

   Over the 30 sign-off samples at tt (``signoff sim signoff/clire.toml offset --corner tt --samples 30``, commit 3ac19fd), every one of the 240 amplifiers was found at both levels. The offset of amplifier 0 has a sigma of 14.68 mV at the fresh level and 18.26 mV at the calibration level. Sample 30 alone puts amplifier 0 at 46.96 and 62.03 mV, and without it the sigmas are 12.0 and 14.5 mV. The clean-clone CI run with the old bench gave 10.25 mV at the fresh level. Within one sample the eight amplifiers spread with a sigma of 8.2 to 24.2 mV at the calibration level (14.6 mV on average, and 19.4 mV at most without sample 30) and 6.3 to 18.6 mV at the fresh level. The mean of a sample's eight, which stands for the centre that the search's majority follows, averages +1.50 mV at the calibration level with a sigma of 4.17 mV over the samples (-7.81 to +7.86 mV), and +0.47 mV with a sigma of 3.24 mV at the fresh level. Pooled over the 240 amplifiers the sigma is 14.6 mV at the calibration level and 11.7 mV at the fresh level. This agrees with the spread of 12 to 20 mV a sample and the centre's sigma of 4.0 mV that the row-0 reads of the macro gave.

   A corner run now takes 1.74 to 1.82 CPU minutes and a sample 1.26 to 1.43 CPU minutes (ngspice's analysis time, both runs together, three runs at once beside other jobs), against 0.73 to 0.81 CPU minutes for a corner run of the old bench on the same machine.

Trim sweep reads scatter at xtrtol 3
   In the trim bench at tt (``make plots-trim``) the read of row 5 at the searched code 8 gave a reference error of +17.5 mV and the sweep's forced read at code 8 +3.8 mV, and the sweep's steps were uneven (codes 9 and 10 both +19 mV). A copy of the bench that read every forced code twice in a row (outside CI) gave pairs such as -16.5 and -25.7 mV at code 4, -0.4 and -7.1 mV at code 6 and 8.7 and 4.3 mV at code 8, so reads at one held code scatter by up to 9 mV. That is the size of the integration error that xtrtol 3 left on the reference bench, where the trim bench still runs, so the sweep's best code and the searched error carry that uncertainty. In the reference bench at tt with no mismatch (XSPICE default tolerance), the read after the write of row 5 and the read after it gave 7.9 and 8.7 mV. The one-code bias of the reference row is not explained by these runs.

Trim sweep scattered at the default relative tolerance (SR6, RR2)
   The trim bench ran the whole macro at xtrtol 3, and its sweep of the 16 codes carried several mV of integration error, so the best code that trim_code compares with moved with the tolerance. It now runs on the reference bench's slice (rows 0, 1 and 5 as cells with the extracted wiring) at the XSPICE default of xtrtol 1, and reads codes 7 and 8 a second time after the sweep, so that two reads at one held code can be compared. On the slice with device bypass at the default relative tolerance of 1e-3 the reads still scattered: codes 7 and 8 read again differed by +0.9 and -1.4 mV at tt and by -3.4 and +4.6 mV at ff_hot, and the sweep's DNL between codes 4 and 12 was 0.26, 0.50, 1.08, 0.59 and 0.17 LSB at tt, ss_cold, ff_hot, sf_cold and fs_hot. At ff_hot the sixteen identical amplifiers of the first calibration read split 8 to 8, and the search then took another path. The cause is the relative tolerance. At 1e-3 a node near vdd may err by about 2 mV in each step, the size of the figures that the search turns on. The same deck at tt and ff_hot with no mismatch gave (``make convergence``, slice, ``signoff sim`` of each variant):

   ==============================================  =========  ==============  ==========  ==============  ==========
   setting                                         DNL tt     repeats tt      DNL ff_hot  repeats ff_hot  CPU at tt
   ==============================================  =========  ==============  ==========  ==============  ==========
   bypass, reltol 1e-3, 1 ns ceiling (former)      0.26       +0.86 -1.39     1.08        -3.40 +4.55     265 s
   no bypass, reltol 1e-3                          0.29       -0.30 -1.68     0.74        +0.74 -0.16     307 s
   no bypass, reltol 1e-3, 10 ps ceiling, Gear     0.18       +0.33 +0.77     0.08        -0.28 +2.50     1251 s
   no bypass, reltol 1e-3, 10 ps, trapezoidal      stopped    stopped         0.16        -2.89 -2.29     1317 s
   bypass, reltol 1e-4                             0.04       +0.04 -0.12     0.03        +0.03 -0.06     524 s
   no bypass, reltol 1e-4 (the bench)              0.03       -0.20 +0.02     0.02        -0.05 -0.04     651 s
   no bypass, reltol 1e-4, Gear                    0.02       -0.21 -0.13     0.01        -0.09 -0.06     882 s
   ==============================================  =========  ==============  ==========  ==============  ==========

   The repeats are codes 7 and 8 read again minus their first reads, in mV. The trapezoidal run with a 10 ps ceiling stopped at tt with timestep too small on the supply branch at the first write, with the damping factor xmu at 0.49 as at its default. At a relative tolerance of 1e-4 without bypass, trapezoidal and Gear integration agree within 0.17 mV at every code of the sweep, on every calibration read's error and mean input, and on d at each code that the search visits, at both corners, so these figures are converged to within the 0.5 mV that the plan allows. Bypass at 1e-4 kept the sweep within 0.3 mV but moved the first calibration read's mean input by 1.0 mV at tt, so the bench runs without it. The settings at 1e-3 that looked converged by their step ceiling were not: Gear with a 10 ps ceiling still read code 8 again 2.5 mV apart at ff_hot. The converged sweep moves the best code at ff_hot from 7 to 6 (codes 6 and 7 at -2.5 and +4.5 mV), while the search keeps 8, so trim_code is missed there (see the per-read records below).

Per-read records of the former search (SR1 to SR4)
   The trim and reference benches now print every calibration read of the search (its row, code, votes, reference error, the mean and sigma of the sixteen amplifiers' inputs at latch enable, and the mean of the data lines against the halves' midpoint at the share), and the trim bench prints d at each code that a row-0 read visits. On nominal devices every calibration read votes 0 or 16, so the search is decided by the first pair of reads. At code 8 row 0 votes 0 and row 1 votes 16, the tie keeps the bit, and every later pair votes 32, so the search ends on 8 at every corner (converged trim bench, ``signoff sim signoff/clire.toml trim`` at each corner with no mismatch):

   ========  ========  =========  ==============  ==============  ===============  =================  ===========
   corner    searched  best       e_norm at 7, 8  judged, later   d at codes 9-12  first read input   row-1 lines
   ========  ========  =========  ==============  ==============  ===============  =================  ===========
   tt        8         7          -0.5, +7.0      +9.4, +7.1      7.9 to 9.0       -6.0 mV            -7.3 mV
   ss_cold   8         8          -4.3, +3.1      +4.7, +3.3      5.2 to 6.1       -5.9 mV            -7.6 mV
   ff_hot    8         6          +4.5, +11.6     +13.9, +11.8    9.2 to 10.8      -2.0 mV            -9.3 mV
   sf_cold   8         7          +0.2, +7.3      +7.9, +7.3      9.5 to 10.5      -6.5 mV            -9.9 mV
   fs_hot    8         7          -1.6, +5.1      +6.2, +5.1      4.1 to 4.8       -3.2 mV            -7.0 mV
   ========  ========  =========  ==============  ==============  ===============  =================  ===========

   The judged read is the first normal read after the write of row 5 and the later one the read after it at the same code. d is given in reference error at the later row-0 reads, against a half step of about 3.7 mV. In the first calibration read the data lines sit 3.8 to 5.9 mV above the halves at the share (0.7 to 2.2 mV in later reads), so the amplifiers see REF about 5 mV lower there than a later read at the same code would show. The amplifiers' mean input at the later row-0 reads is accordingly 0.7 to 2.2 mV below e_cal, and the lines of a row-1 read sit 7 to 9 mV below the halves. The cause of the one-code bias is therefore d, the calibration read's distance from a normal read, at two to three times the half step, which rounds the search at about 10 mV of e_norm at tt in place of 3.7 mV. At ff_hot that lands the search two codes from the converged sweep's best.

   On three fixed-seed samples at tt (``signoff sim records/search.toml trim --corner tt --samples 3``, converged trim bench) the search took 9, 8 and 7 where the sweep's best was 7 in each, so the first sample lands two codes high, with the judged reads at +18.7, +11.8 and +3.3 mV and the reads after them at +16.0, +9.6 and +1.9 mV. The row-0 votes at code 8 were 5, 8 and 7 of 16 and the row-1 votes 7, 4 and 11, with the row-1 lines at -12.6, +28.1 and -26.6 mV from the halves, so in the second and third samples the row-1 reads, which follow the cells, swung the decision of the first bit. d at the later row-0 reads was 8.0 to 10.4 mV, the sweep's DNL 0.016 to 0.036 LSB, and codes 7 and 8 read again within 0.22 mV of their first reads.

   Over the 30 samples of the reference bench at tt (``signoff sim signoff/clire.toml reference --corner tt --samples 30``, slice, the bench's own tolerance), the searched code lay one above its best code in 14, on it in 11, two above in 2, three above in 1 and one below in 2, where the best code is estimated from the reset-code read and a step of 7.44 mV. The reference error after the trim was 0.32 to 25.59 mV, above 15 mV in 3. Each sample's votes at row 0 were fitted with a normal threshold of one centre and one spread through each amplifier's bounds: the centre, in terms of the amplifiers' inputs, is +1.3 mV on average with a sigma of 4.2 mV over the samples, and the spread 9.0 to 30.0 mV (15.7 mV on average). The row-1 lines sit -7.8 mV from the halves on average with a sigma of 17.7 mV over samples, and the lines of one sample spread by 34.5 mV (sigma), so the row-1 votes follow the cells, not the reference. The judged read errs 1.5 mV above the later read on average (sigma 0.9 mV). The same deck at tt at the trim bench's tolerance gives 9.35, 7.14 and 7.10 mV for the judged, later and reset-code reads against 7.94, 8.40 and 5.90 mV at the bench's own tolerance, so the reference bench's figures carry up to 2 mV of method error. The records are in ``doc/search/transistor_samples.csv``, written by ``scripts/search_records.py``.

Benches could judge a row that was never written (RR5)
   Every macro bench waited a fixed 16 cycles after the reset release before its first access, and only the pattern bench looked at READY. A search one cycle longer would have left READY low at the write of row 5, the macro would have ignored it, and the reference and trim benches would have judged a row holding whatever the search left, with nothing failing. The wait now follows the control logic's last search step (``LastStep``, read from ``rtl/clire_ctrl.sv``, plus one idle cycle), every macro bench fails when READY is low at the edge that takes its first access, and the reference and trim benches fail when a judged read (the searched read, the later read at the searched code, the reset-code read and every forced read of the sweep) does not return the written word.

Model and logic
---------------

Model bench halves overloaded
   In the first hold run of the model bench both inputs of every half amplifier sat on the half, so the halves developed about 15% less than a data line (314 against 372 mV) and REF sat about 29 mV above the midpoint at code 8. The line input of each half amplifier now sits at vdd, and each half carries seven amplifiers plus the data column's one.

Model timing run without a supply
   The first timing run of the model bench had no supply source, so every node sat near 1.05 V. Every model deck now has its vsupply.

Model hold sources rounded
   Source times printed to six significant digits gave non-increasing PWL points at holds near 100 us and a wrong margin trend. The source times are printed to twelve digits.

Leakage sweep under gmin at 0 C
   With gmin at 1e-15 S about 1 fA a volt flowed from the storage node, as large as the leakage of a held 1 at 0 C (about 10 fA). The model's leakage sweep runs at gmin 1e-18 S, and its hold run keeps 1e-15 S.

Icarus test of unknown bits
   Icarus 13's $isunknown returned 1 for a known 4-bit value, so the model skipped every read. The core tests the reduction XOR against x instead.

Icarus case on a string
   A case statement on a string compiled, but vvp printed an operand width mismatch and still exited 0. The logic bench uses if chains, and its driver fails on any line it cannot parse.

Logic bench TRIM_FORCE reads failed
   The bench's idle driver randomised TV while TRIM_FORCE was high. It no longer touches TV.

Logic bench read mismatch after a reset
   The scoreboard counted a write that a reset cleared before the core took it. The write taken at the last edge is tracked, and a reset before the next edge marks its row unknown.

Logic bench DOUT checked too late
   DOUT was compared two edges after the read, but a back-to-back read had overwritten it by then. It is compared 1 ns after the next edge.

Logic bench figures on stdout
   signoff takes every name = value line of a command bench as a figure. The logic bench prints only its two figures on stdout and everything else to stderr and logic.log.

Flow check of parasitics
   The first check of the annotation found five drivers without parasitics at every corner: the clock tree's dummy loads and two unused half-adder outputs, whose nets have no load. The check now fails only on a driver that has a load.

Flow power that read as NaN
   Python reads -nan as a number, and NaN passed the check that the power parts add up, so a garbled Total line was accepted. The parser now requires finite values.
