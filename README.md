# CLIRE

CLIRE is a 16-word by 16-bit gain-cell eDRAM macro for SKY130 (sky130A, 1.8 V devices), built for the lookup and counter tables of a network switch chip. Each bit is a three-transistor NMOS gain cell with separate write and read wordlines and bitlines. A read compares every read bitline with a reference made by charge sharing two replica read bitlines of the same row, one holding 0 and one holding 1, so the reference follows the leakage and the storage node of the cells that it judges. A 4-bit capacitor trim removes the residual error of the reference, and the control logic searches for its code against the replicas after reset. The retention target is 10 us at the fast corner and 85 C.

The array, with its precharge row, replicas and timing column, is drawn in Magic, signed off on its own and extracted, and every macro bench simulates that extracted netlist. The other analog blocks are transistor-level schematics with estimated control wires, and the control logic runs in Icarus inside ngspice. A behavioural model of the macro in real-number SystemVerilog takes its parameters from block simulations at each corner and is compared with the transistors on retention.

## Block diagram

```
     clk rst_n ce we addr din trim_force trim_value        ready trim_code
        |                                                        ^
   +----v-------------------------------------------------------+----+
   | clire_ctrl (SystemVerilog, Icarus through d_cosim)               |
   +--+---------------+-------------+---------------+----------------+
      | row, write,    | data        | rep0, rep1    | trim, cal   ^ sense[15:0]
      | read           v             v               v             |
      |          clire_wdriver   clire_repdrv   clire_refgen       |
      v            x16 (WBL)    x2 (R0WBL, R1WBL)   |               |
 clire_decoder <-- clire_wpulse <-- clire_clkbuf <-- clk            |
      | WWL, RWL, TWWL, TWL                 | PCH_N                 |
      v                                     v                       |
 +--------------------------------------------------------------+   |
 | clire_array: 16 x 16 data cells, 3 R0 and 3 R1 cells a row,  |   |
 | timing column, dummy edge columns, PMOS precharge            |   |
 +--------------------------------------------------------------+   |
      | RBL0..15            | R0BL = REF_A   | R1BL = REF_B  | TBL    |
      v                     v                v               v        |
 clire_sense x16 <------- REF_A (0 to 7), REF_B (8 to 15)  clire_rphase
      |  ^                                                   | DONE   |
      |  +-- ISO, SAE <-- clire_sensegen <-------------------+        |
      +--------------------------------------------------------------+
      v
   dout[15:0]
```

## Ports

| port | direction | width | function |
|---|---|---|---|
| CLK | input | 1 | clock, 50 MHz at the bench, inputs sampled on the rising edge |
| RST_N | input | 1 | asynchronous reset, active low, its release starts the trim search |
| CE | input | 1 | access enable |
| WE | input | 1 | write when 1, read when 0 |
| A0 to A3 | input | 4 | word address |
| DIN0 to DIN15 | input | 16 | write data |
| DOUT0 to DOUT15 | output | 16 | read data, valid before the next rising edge and held until the next read |
| READY | output | 1 | high once the trim code is final, accesses before it are ignored |
| TRIM_FORCE | input | 1 | use TV0 to TV3 in place of the searched code |
| TV0 to TV3 | input | 4 | forced trim code |
| TC0 to TC3 | output | 4 | trim code in use |
| VDD, VSS | supply | | 1.62 to 1.98 V |

Rows 0 and 1 are overwritten by the start-up search. A read issued in one cycle is sensed in the low phase of that cycle. The search writes row 0 with all zeros and row 1 with all ones, each with its replicas at the same level, and then decides each of the four code bits on a calibration read of row 0 alone, by the majority of its 16 amplifier outputs (more than 8 clear the bit, a tie keeps it). Row 0's lines carry no cell current, so its votes follow the reference and the amplifiers, while a read of row 1 would compare the data cells with the replica cells and follow their mismatch. Row 1 is written but not read by the search. The half-step capacitor in every calibration read makes the search round to the nearest code. The amplifier outputs of each calibration read are taken into a capture register at the end of the read's own cycle and counted in the next, so one bit takes two cycles and the search ends 11 cycles after the reset release.

In ngspice the control logic runs in Icarus through d_cosim. The Icarus interface of d_cosim carries each port in one 32-bit word, so the 45 inputs and 34 outputs are split over two input and two output vectors, each in declaration order. Every pin passes one real inverter on each side of its bridge, and every bridge has an explicit delay and edge. `spice/clire_logic.spice` names the compiled logic as `$ROOT/build/logic/clire_ctrl_cosim.vvp`. signoff sets `$ROOT` to the project's root, and any other ngspice run needs that path written out, or the logic stays idle with READY low.

## Read timing

A read raises RWL of the row and TWL of the timing column together. Three timing cells discharge the timing bitline, which carries the load of a data bitline, and the detector's wide pfet on that bitline drives a kill nfet on every read wordline directly, so the develop ends one stage after the detector trips and not through the wordline drivers. Every read line carries a develop load, a kit MIM capacitor that doubles it, so the develop is long against that loop and the fresh-1 swing varies less across corners. Four long stages after the detector the share switch joins the halves, two more long stages let them settle, and then the isolation switches open and SAE fires.

## Results

The datasheet (`doc/datasheet.rst`) is the reference for integration: pins, timing, the start-up trim, operating conditions, a table of every row generated from a sign-off run by `scripts/datasheet_table.py`, and plots drawn by `make plots`.

Each figure names the run that made it, either `signoff sim` of one bench on `signoff/clire.toml` at the corner given or `signoff run` in `.ci/run`, with the kit's fixed mismatch seeds where samples are named. Macro benches (pattern, retention, read access, power) simulate the extracted array with schematic periphery. The reference and trim benches run a schematic slice of the macro (rows 0, 1 and 5 as cells, the other rows standing in by their idle devices, and every port net carrying the wiring that Magic extracts from the drawn array), and the cell bench the same slice. The block benches (offset, reference generator) are schematics, the lines bench holds the extracted array, and the array's own configuration is judged on its extracted layout. `signoff run` in `.ci/run` runs the same benches at the same corners and seeds.

Every figure below is from the clean-clone `.ci/run` of commit c76f35b (`signoff run signoff/clire.toml` and `signoff/clire_array.toml`), before the search of row-0 reads alone, except the rows that the search changed (reference_error, reference_error_untrimmed, trim_settle, read_access, the flow rows and pattern_mismatch_hot), which are from the clean-clone `.ci/run` of commit 8e53d9b. The datasheet's table is of the run of commit 8e53d9b throughout.

Rows of the specification:

| row | limit | figure | corner | source | met |
|---|---|---|---|---|---|
| function_typical | 512 bits | 512 | tt | extracted array, pattern bench | yes |
| pattern_every_corner | 512 bits | 512 at every corner | every corner | extracted array, pattern bench | yes |
| retention_margin, 10 us | at least 50 mV | 153.4 mV (1.62 V), 190.5 mV (1.98 V) | ff_hot | extracted array, retention bench | yes |
| retention_bits | 16 bits | 16 at both supplies | ff_hot | same | yes |
| retention_margin_20us (stretch) | at least 50 mV | 153.4 mV (1.62 V), 195.0 mV (1.98 V) | ff_hot | same | yes |
| read_access | at most 6 ns (4 ns stretch) | 5.64 ns (DOUT load, testbenches: 10 fF on each pin) | ss_cold | extracted array, read access bench | yes (stretch no) |
| reference_error | at most 15 mV in 30 samples | 0.35 to 17.2 mV, 4 samples above 15 mV | tt | schematic slice with the extracted wiring, reference bench | no |
| reference_error_untrimmed (printed) | none | 5.53 to 8.92 mV | tt | same | |
| latch_offset_sigma (printed) | none | 14.68 mV (12.0 mV without sample 30) | tt | schematic, offset bench with the macro's loads over 30 samples | |
| trim_settle | at most 64 cycles | 11 cycles | every corner | schematic slice with the extracted wiring, trim bench | yes |
| trim_code | at most 1 code | 0 (ss_cold), 1 (tt, sf_cold, fs_hot), 2 (ff_hot) | every corner | same | no (ff_hot) |
| power | at most 0.6 mW | 0.206 mW without the control logic, which runs in Icarus there; the flow estimates the logic at 0.814 mW at the typical corner from default activities | tt | extracted array, power bench, control logic in Icarus | yes |
| model_retention | at most 20% | 6.9% (1.62 V), 2.4% (1.98 V) | ff_hot | model against a schematic hold run with the extracted wiring, model bench | yes |
| logic_bench | 0 failures | 0 in 65 runs | tt | behavioural model, parameters from block simulations, logic bench | yes |
| logic_reset | 0 unknown outputs | 0 of 34 output bits | none | control logic alone in Icarus, logic bench | yes |
| flow_violations, setup and hold slacks | 0, at least 0 ns | 0; setup 3.12 ns (slow), 3.73 ns (fast); hold 0.14 ns (slow), 0.20 ns (fast) | kit corners | flow bench | yes |
| array_retention_margin | at least 50 mV | 78.2 mV (1.62 V), 184.9 mV (1.98 V) | ff_hot | extracted layout, array bench (`signoff/clire_array.toml`) | yes |

The project's own rows, which hold the budgets of the design reviews:

| row | bound | figure | corner | source | met |
|---|---|---|---|---|---|
| develop_swing_low, develop_swing_high | 250 to 400 mV | 209.9 (fs_hot) and 224.6 (ss_cold) to 418.5 mV (ff_hot) | every corner | extracted array, pattern bench | no |
| pattern_mismatch, whole macro with the kit's mismatch, seeds 1 and 2 | 512 bits | 512 with either seed | ss_cold | extracted array, pattern bench | yes |
| pattern_mismatch_one_margin (printed), worst stored 1 against its row's replica midpoint | none | 45.6 and 55.3 mV | ss_cold | same | |
| pattern_mismatch_hot, whole macro with the kit's mismatch, seeds 1 and 2 | 512 bits | 512 with either seed, searched codes 6 and 10, REF -15.5 to +17.2 mV from the midpoints | fs_hot | extracted array, pattern bench | yes |
| read_access_bits (0x0001, 0xFFFE among six words) | 96 bits | 96 | ss_cold, ff_hot | extracted array, read access bench | yes |
| halves_apart, REF_A minus REF_B at isolation | within 2 mV | -0.00 to +0.05 mV | every corner | schematic slice with the extracted wiring, trim bench | yes |
| trim_step | 6 to 10 mV | 6.35 (fs_hot) to 7.49 mV (tt) | every corner | same | yes |
| trim_dnl, steps between codes 4 and 12 against the mean step | at most 0.5 LSB | 0.014 (ff_hot) to 0.056 LSB (fs_hot) | every corner | same | yes |
| write_pulse_end | at least 1 ns | 1.66 ns (ss_cold) to 5.11 ns (ff_hot) | every corner | extracted array, pattern bench | yes |
| write_bitline_hold | at least 0 ns | 0.73 ns (ff_hot) to 1.94 ns (sf_cold) | every corner | same | yes |
| retention_writes, 10 us with a write of another row in every cycle | at least 50 mV | 81.4 mV (1.62 V), 188.3 mV (1.98 V) | ff_hot | schematic slice with the extracted wiring, retention bench with writes | yes |
| cell_droop_one, 10 us | at most 100 mV | 6.2 mV (1.62 V), 6.9 mV (1.98 V) | ff_hot | schematic slice with the extracted wiring, cell bench | yes |
| cell_droop_zero, 10 us | at most 100 mV | 68.0 mV (1.62 V), 77.0 mV (1.98 V) | ff_hot | same | yes |
| cell_stored_one | at least 0.8 V | 0.848 V | ss_cold | same | yes |
| half_ratio | 2.94 to 3.06 | 2.990 to 3.033 (ff_hot) | every corner | extracted array, lines bench | yes |
| refgen_step | 6 to 10 mV | 7.40 (sf_cold) to 8.24 mV (tt) | every corner | schematic, reference generator bench | yes |
| refgen_span | at least 50 mV | 51.6 (fs_hot) to 57.5 mV | every corner | same | yes |
| refgen_half_step | 0.4 to 0.6 | 0.499 to 0.501 | every corner | same | yes |
| refgen_share_spread | at most 1.5 mV | 0.34 to 0.67 mV | every corner | same | yes |
| refgen_settle, 0.7 ns after the share | at most 1 mV | 0.003 mV or less | every corner | same | yes |
| sense_offset_vdd, _fresh, _low | within 3 mV | vdd 0.37 to 3.15 mV (ff_hot), fresh -0.05 to 1.24 mV, 1.2 V -0.04 to 1.17 mV | every corner | schematic, offset bench with the eight amplifiers of one half on the macro's loads | no (vdd) |
| sense_resolution at the three levels | 5 mV resolved | every corner | every corner | same | yes |
| sense_input_cap | at most 3 fF | 2.83 fF | tt | same | yes |
| sense_enable_to_q | at most 1 ns | 0.94 ns | ss_cold | same | yes |
| latch_offset_sigma_cal (printed), at the calibration level | none | 18.26 mV (14.5 mV without sample 30) | tt | same, 30 samples | |
| sense_cal_centre (stretch), sigma of each sample's mean of eight at the calibration level | at most 4 mV | 4.17 mV | tt | same, 30 samples | no |
| sense_cal_spread (printed), sigma of the eight of one sample at the calibration level | none | 8.2 to 24.2 mV | tt | same, 30 samples | |
| model_retention_time | at least 10 us | 403 us (1.62 V), 769 us (1.98 V) | ff_hot | model, parameters from block simulations, model bench | yes |

The four planted faults are caught in the same run: the half step reset to VSS (refgen_half_step), the trim register loaded from the search state (logic_bench), the cell's write device drawn as the kit's native device (model_retention_time) and an open on the replica-0 read bitline of the layout (LVS of `signoff/clire_array.toml`).

Other figures against the plan's budgets: storage node 5.6 fF (ss_cold) to 6.0 fF (ff_hot) (cell bench), develop 2.84 ns, RWL fall to SAE 2.06 ns and SAE to latched data 0.62 ns (read access bench, ss_cold), search length 11 cycles to READY, and the array at 3203.5 um², 12.5 um² a bit.

Rows that are not met, and parts that are not built, are listed in `signoff/pending` with their figures.

## Control logic flow

`flow/clire_flow.py` runs the stock OpenROAD-flow-scripts flow of `$FLOW_HOME` on `rtl/clire_ctrl.sv` for sky130hd, from synthesis with Yosys and slang to routing, fill and extraction (`make finish`), in `build/flow`. `flow/config.mk` gives the flow both kit corners to repair (CORNERS of slow and fast, with a hold margin of 0.1 ns), and `flow/clire_ctrl.sdc` holds the constraints and a 5% derate, early and late, on cells and nets. After the flow, OpenSTA reads the routed netlist, the extracted SPEF and the same SDC with propagated clocks, once for each kit corner, and the script prints the worst slacks from its reports. It fails when a step exits non-zero, a report is missing or cannot be read, `check_setup` reports a problem, or a driver with a load has no parasitics. The detailed router's violation count is taken from its metrics file. The SPEF comes from the flow's single set of extraction rules, so both corners use nominal wiring.

| corner | Liberty |
|---|---|
| slow | sky130_fd_sc_hd__ss_100C_1v60 |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 |
| typical (power only) | sky130_fd_sc_hd__tt_025C_1v80 |

The clock is 20 ns. The access and trim inputs have input delays of 5 ns (max) and 1 ns (min), because the bench drives them 5 ns after the rising edge. `sense` arrives 16 ns after the read's rising edge at the slow corner and no earlier than the falling edge, and the search takes it into its capture register at the end of that cycle, so it is timed as a one-cycle path with no exception. Every output carries 10 fF and must settle 12 ns before the next edge, which is 2 ns ahead of the falling edge that fires the wordlines.

| row | limit | figure | run | met |
|---|---|---|---|---|
| flow_violations | 0 | 0 | flow bench in the clean-clone `.ci/run` | yes |
| flow_setup_slow | at least 0 ns | 3.12 ns | same | yes |
| flow_hold_slow | at least 0 ns | 0.14 ns | same | yes |
| flow_setup_fast | at least 0 ns | 3.73 ns | same | yes |
| flow_hold_fast | at least 0 ns | 0.20 ns | same | yes |

The search's capture of `sense` is its worst setup path at the slow corner, 16 ns of input delay into a register at the next edge. At the typical corner the flow estimates the logic at 0.814 mW (`power_typ_mw`, OpenSTA's report_power with an activity of 0.1 on every input); that is an estimate from default activities, not a simulation of the power pattern. The run took 144 CPU seconds in the tools.

## Control logic bench

The logic bench (`tb/clire_ctrl_tb.sv`, run by `clire_meas/logic.py`) places `clire_model`, which holds `rtl/clire_ctrl.sv` around the behavioural core, under a 50 MHz clock and counts its own failures. Its parameters are written by the model's block simulations at tt. The bench then runs once for each added reference error (`ref_error`) from -7.5 to +8.5 trim steps in quarter steps, which reaches one step past either end of the trim. The best code is the one whose REF, in a normal read, lies closest to the replica midpoint, (code - 8) x trim_step + ref_error. Inputs change on falling edges, and a read taken at one rising edge is compared 1 ns after the next one, because DOUT is valid before that edge and holds until the next read latches.

| check | pass condition |
|---|---|
| search after a reset release | READY within 64 cycles, TC within one code of the best code |
| accesses before READY | a random access in every cycle of the search changes no row and does not move the code |
| reads and writes after READY | every row written with fixed words and fixed-seed random words reads back, also when read at the edge after its write and back to back |
| reset in the search | READY low at once, then the search settles again as above |
| reset in a write | the same, before and after the core takes the write, and every other row keeps its word |
| TRIM_FORCE after READY | TC shows TV at the next edge, and rows 0 and 1 (which the search leaves at one level with their replicas) read all ones at code 15 and all zeros at code 0 where the shift exceeds 5 offset sigmas and 2 steps |
| release of TRIM_FORCE | TC returns to the searched code at the next edge, with READY high and no new search |
| TRIM_FORCE at the reset release | READY at the first edge with TC at TV, rows 0 and 1 unchanged, and code 8 once released |

A row that the search or an interrupted write may have changed is not compared until it is written again. Every run ends with a summary line, and any other line, a missing summary, a compile error or a run that exceeds 3000 cycles makes the bench exit non-zero.

The reset test (`tb/clire_ctrl_reset_tb.sv`) holds `clire_ctrl` alone in reset with every input and the clock unknown, then with the clock running and the other inputs unknown up to the first edge, then through 16 resets at fixed-seed random inputs at points in and after the search. It counts the output bits that are X or Z in any sample during or after reset. The planted fault `tests/faults/trim_from_current_state.patch` loads the trim register from the search state instead of its next value, and the bench counts 337 failures on it (codes two or more from the best in 41 of the 65 runs, and TC changing after READY). Two other slips, each applied to a copy of the logic while the search still took four cycles a bit and run through the whole sweep with the same tt parameters, were not caught. A tie of 8 votes counted as too high, applied to a copy of the present logic, gave no failure, so the bench does not see which way a tie goes. Writes left enabled before READY reach only rows 0 and 1 with the search's own data, which the search then rewrites.

The parameters that the model function writes set offset_sigma to 0, so the bench runs with ideal amplifiers and the searched code equals the best code in every run.

## Simulation cost

ngspice prints its analysis time and peak size at the end of every run (`rusage` in every deck), and the command benches print the CPU time of their tools. The figures below are read from those lines in the clean-clone `.ci/run` of commit c76f35b, where signoff ran up to eight at once on an 8-core machine. For most of that run the machine also carried other simulations, up to six more ngspice runs in its last twenty minutes, so these figures stand above those of a quiet machine (the trim and reference benches took a third to a half more than in the run of commit 0eff01b). The reference generator and retention-with-writes decks print no analysis time, and the model, flow and logic rows are of earlier runs.

| bench | runs in CI | CPU minutes a run | peak memory |
|---|---|---|---|
| pattern | 5 corners and 2 samples at ss_cold | 13.6 to 15.9 | 2.05 GB |
| trim (slice) | 5 corners | 17.9 to 20.2, 95.1 in all | 1.4 GB |
| reference (slice) | 30 samples | 3.3 to 4.3 a sample, 110.1 in all | 1.4 GB |
| retention | 2 supplies | 6.4 to 6.7 | 2.05 GB |
| read_access | 2 corners | 5.4 | 2.05 GB |
| power | 1 | 3.7 | 2.05 GB |
| model | 2 supplies | 2.3 to 2.5 | small |
| flow | 1 | 2.7 | small |
| lines | 5 corners | 0.7 to 0.8 | 1.6 GB |
| offset | 5 corners and 30 samples | 0.8 to 1.5 a run, 32.3 in all | small |
| logic | 1 | 0.24 | small |
| cell (slice) | 3 | 0.2 to 0.3 | 0.5 GB |
| retention_writes (slice) | 2 supplies | 1.6 (one run at ff_hot, 1.62 V) | 0.2 GB |
| refgen | 5 corners | 0.18 (one run at tt) | small |
| array (clire_array.toml) | 2 supplies, with DRC and LVS | 0.7 | small |

The pattern, read access and power benches run with device bypass, xtrtol 3 and reltol 2e-3, the retention bench with bypass and xtrtol 3, and the reference bench with bypass at the XSPICE default of xtrtol 1, because its figure sits on the isolation kick. The trim bench runs at xtrtol 1 and a relative tolerance of 1e-4 without bypass, where trapezoidal and Gear integration agree within 0.2 mV on its sweep and calibration reads, and its transient operating point is held to 100 ns (the comparisons behind these settings are in the design failures). The power bench starts at the forced reset code, the search takes two cycles a bit, and a mismatch sample of the offset bench runs the fresh and calibration levels on eight amplifiers.

The whole `.ci/run` on a clean clone of commit c76f35b, with ../shared beside it and an empty HOME, exited 0 after 1 h 4 min of wall time and 431.2 CPU minutes (428.1 user and 3.1 system) on this 8-core machine under the extra load above. The clean-clone run of commit 8e53d9b, with the search of row-0 reads and the two mismatch samples at fs_hot, and with only two plot runs of ngspice beside it for about half an hour, exited 0 after 1 h 6 min and 424.7 CPU minutes (421.5 user and 3.2 system). There the pattern bench took 12.1 to 14.8 CPU minutes a run over its eight runs, the trim bench 18.0 to 20.4 a run (97.2 in all) and the 30 reference samples 81.4 in all, so the trim bench's runs now cost more than in the run of commit 0eff01b even without other load, which has not been traced. The clean-clone run of commit 0eff01b, before the pattern bench's mismatch samples, took 43 min 6 s and 298.5 CPU minutes. Either misses the plan's 180 CPU minutes, and the pattern and trim benches' runs miss the 12 CPU minutes of a bench run. The pattern bench's two samples add about 30 CPU minutes. A 2-core machine would need more than 150 minutes of CPU on each core, beyond CI's 120 minutes. A macro run holds about 2.05 GB, so a machine with 24 GB must not run more than about nine at once.

## Array layout

`layout/clire_array.tcl` draws the array, its precharge row, the replicas and the timing column in Magic under the ordinary logic rules, flat in one cell, and writes `build/layout/clire_array.gds`. Every column holds the same gain cell, and each row is mirrored from the one below it, so two rows share the bitline contacts at one edge and the ground rail with its substrate taps at the other. Wordlines run on metal 1 and bitlines on metal 2. From the left the columns are a dummy, data 0 to 7, the six replica columns alternating R0 and R1, data 8 to 15, the timing column and a dummy. Metal 3 straps of one length join the R0 and the R1 read bitlines above the precharge row, and their write bitlines below the array. The dummy columns carry the ground and supply tracks that join the rails. The timing cells reach TWWL and TWL through metal 2 tracks of their own, and the gates of the idle cells below them are tied to the ground rail.

The number of timing cells is `timing_cells` at the top of the script and must equal TIMING_CELLS in `scripts/gen_array.py`, which a test compares. Rows share their write contact in pairs, so an odd count puts the idle cell beside the last timing cell on TWBL, in the schematic as in the layout.

| figure | value | source |
|---|---|---|
| cell | 2.61 x 2.655 um, 6.93 um² | script pitches |
| cell field, 25 columns of 16 cells | 65.25 x 42.5 um, 2772 um² | script pitches |
| array with precharge row, straps and ports | 65.25 x 49.1 um, 3203.5 um² | clire_array.area_um2 |
| area for each data bit | 12.5 um² | 3203.5 um² over 256 bits |
| extracted wiring | 881.1 fF | clire_array.wiring_fF |

`signoff/clire_array.toml` signs the array off on its own: zero errors in the KLayout deck and in Magic's full rules, an LVS match of 1223 devices and 75 ports, and the retention row on the extracted netlist. The array bench (`benches/array.sp`, measured by `clire_meas/array.py`) writes 0xA53C in row 5 and its inverse in row 4, then holds every write bitline at the level opposite to row 5's bit, R0WBL at vdd and R1WBL at 0 for 10 us. It precharges, raises RWL5 for 0.70 ns (the develop of the read access bench at ff_hot on the macro with the extracted array), and takes each data read bitline against the mean of R0BL and R1BL when RWL5 has fallen to a tenth of vdd. Every pin is driven through 1 kohm, and each read line carries the kit devices that load it in the macro outside the array (an input device of the sense amplifier, the matching load and the develop load), a half three times a data line's. gmin is 1e-15 S.

| row | limit | figure | corner | run | met |
|---|---|---|---|---|---|
| array_retention_margin | at least 50 mV | 78.2 mV (1.62 V), 184.9 mV (1.98 V) | ff_hot | `signoff run signoff/clire_array.toml` in `.ci/run`, extracted layout | yes |

## Sign-off

The project needs `signoff`, the machine's sign-off command, which reads `signoff/clire.toml` and its locked limits `signoff/clire.limits.toml`, runs every bench at the corners of its rows, and judges the figures. Its last line is the verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

The locked limits are copied from the specification's lock with `rsync -rl --exclude pending ../shared/lock/ .` and are never edited here.

## Set-up and use

The PDK (sky130A under `$PDK_ROOT`), ngspice with d_cosim and Icarus, xschem, Magic, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys, OpenSTA and KLayout, and `signoff` must be on the machine. Two commands serve a fresh machine. The first builds everything and runs the main job, the pattern bench at the typical corner. The second runs the tests.

```
python3 -m pip install -r requirements.txt && make && signoff sim signoff/clire.toml pattern --corner tt
python3 -m pip install -r requirements.txt && make check
```

`make` netlists the xschem leaf cells into `build/xschem`, draws the array layout into `build/layout` with Magic, types the array netlist from `scripts/gen_array.py` into `spice/clire_array.spice` (generated, committed beside its script), the three-row slice of the reference and cell benches from the same script and the slice of the retention bench with writes from `scripts/gen_writes_slice.py` into `build/spice`, compiles the control logic for d_cosim into `build/logic`, and writes the bench stimuli into `build/stim`. `make check` runs pytest on the measurement scripts, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. `.ci/run` installs what these use and runs `make check`.

Several records are too long for CI and are make targets. `make crossings` runs each block's shortest bench once at the crossings of the specification's ranges (`crossings/`), and its results are in `doc/crossings.rst`. `make mismatch` runs the reference and offset benches over 200 fixed-seed samples at tt and writes their figures to `doc/mismatch/` with `scripts/mismatch.py` and their histograms to `doc/plots/mismatch.png` with `scripts/plots.py`. It was run once, on the design of the clean-clone CI run of commit a22a02b, with seven runs at once for 78 minutes. The offset bench has since moved to the eight amplifiers of one half on the macro's loads and the reference bench reads a second time at the searched code, so the record is of the former benches and of the cell before its write device was widened, and has not been repeated. The reference error after the trim came out at 0.07 to 26.5 mV with 23 of 200 samples above 15 mV, and at the reset code at 4.1 to 10.8 mV. The latch offset sigma was 11.1 mV.
`make model-records` runs the behavioural model alone, with its parameters from block runs at each point, over temperature at both supplies and over the trim span (`records/model.toml`), and writes `doc/model_records.rst`.
`make convergence` runs the trim bench at tt and ff_hot under other integration settings (`records/convergence.toml`), and the reference bench once at the trim bench's tolerance. `make search-records` runs the reference bench's 30 samples and writes the per-sample records of the search to `doc/search/transistor_samples.csv` with `scripts/search_records.py`.
`make search-model` runs the start-up search of `rtl/clire_ctrl.sv` and candidate detectors against the behavioural model in Icarus over 1000 fixed-seed samples at each corner, with the terms of `records/search_terms.toml`, and writes `doc/search_model.rst` and `doc/search/`, as the behavioural model's manual describes in its section "Model of the start-up search".

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells, schematics and symbols |
| `spice/` | the array (generated), the decoder, the logic wrapper and the macro top |
| `layout/` | Magic script of the array layout |
| `rtl/` | control logic and its d_cosim wrapper |
| `flow/` | OpenROAD flow script, its configuration and the SDC of the control logic |
| `tb/` | Icarus benches of the control logic |
| `model/` | behavioural model in real-number SystemVerilog and its testbenches (doc/model.rst) |
| `benches/` | ngspice decks of the benches |
| `clire_meas/` | stimulus writer and measurement scripts |
| `tests/` | pytest tests of the measurement scripts |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `crossings/` | configurations of the crossing corners, which include `signoff/clire.toml` |
| `records/` | configuration of the model's records, which includes `signoff/clire.toml` |
| `scripts/` | generators of the array and its slices, the mismatch record, and the datasheet table and plots |
| `doc/` | datasheet and its plots, model, design review, design failures, crossings and model records |
