# CLIRE

CLIRE is a 16-word by 16-bit gain-cell eDRAM macro for SKY130 (sky130A, 1.8 V devices), built for the lookup and counter tables of a network switch chip. Each bit is a three-transistor NMOS gain cell with separate write and read wordlines and bitlines. A read compares every read bitline with a reference made by charge sharing two replica read bitlines of the same row, one holding 0 and one holding 1, so the reference follows the leakage and the storage node of the cells that it judges. A 4-bit capacitor trim removes the residual error of the reference, and the control logic searches for its code against the replicas after reset. The retention target is 10 us at the fast corner and 85 C.

The array, with its precharge row, replicas and timing column, is drawn in Magic, signed off on its own and extracted, and every macro bench simulates that extracted netlist. The other analog blocks are transistor-level schematics with estimated control wires, and the control logic runs in Icarus inside ngspice.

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

Rows 0 and 1 are overwritten by the start-up search. A read issued in one cycle is sensed in the low phase of that cycle. The search writes row 0 with all zeros and row 1 with all ones, each with its replicas at the same level, and then decides each of the four code bits on a read of row 0 and a read of row 1 together, by the majority of the 32 amplifier outputs. The half-step capacitor in every calibration read makes the search round to the nearest code, and no mean of two codes rounds it a second time. Each calibration read has two cycles to be decided, so one bit takes four cycles and the search ends 19 cycles after the reset release.

In ngspice the control logic runs in Icarus through d_cosim. The Icarus interface of d_cosim carries each port in one 32-bit word, so the 45 inputs and 34 outputs are split over two input and two output vectors, each in declaration order. Every pin passes one real inverter on each side of its bridge, and every bridge has an explicit delay and edge.

## Read timing

A read raises RWL of the row and TWL of the timing column together. Three timing cells discharge the timing bitline, which carries the load of a data bitline, and the detector's wide pfet on that bitline drives a kill nfet on every read wordline directly, so the develop ends one stage after the detector trips and not through the wordline drivers. Every read line carries a develop load, a kit MIM capacitor that doubles it, so the develop is long against that loop and the fresh-1 swing varies less across corners. Four long stages after the detector the share switch joins the halves, two more long stages let them settle, and then the isolation switches open and SAE fires.

## Results

Each figure names the `signoff sim` run of one bench on `signoff/clire.toml` that made it, at the corner given, with the kit's fixed mismatch seeds where samples are named. Macro benches (pattern, retention, read access, trim, power) simulate the extracted array with schematic periphery. The reference bench runs a schematic slice of the macro (rows 0, 1 and 5 as cells, the other rows standing in by their idle devices, and the array's wire estimates), and the cell bench the same slice. The block benches (offset, reference generator) are schematics, the lines bench holds the extracted array, and the array's own configuration is judged on its extracted layout. `signoff run` in `.ci/run` runs the same benches at the same corners and seeds.

RESULTS_TABLE

Rows that are not met, and parts that are not built, are listed in `signoff/pending` with their figures.

## Simulation cost

COST_TABLE

## Array layout

`layout/clire_array.tcl` draws the array, its precharge row, the replicas and the timing column in Magic under the ordinary logic rules, flat in one cell, and writes `build/layout/clire_array.gds`. Every column holds the same gain cell, and each row is mirrored from the one below it, so two rows share the bitline contacts at one edge and the ground rail with its substrate taps at the other. Wordlines run on metal 1 and bitlines on metal 2. From the left the columns are a dummy, data 0 to 7, the six replica columns alternating R0 and R1, data 8 to 15, the timing column and a dummy. Metal 3 straps of one length join the R0 and the R1 read bitlines above the precharge row, and their write bitlines below the array. The dummy columns carry the ground and supply tracks that join the rails. The timing cells reach TWWL and TWL through metal 2 tracks of their own, and the gates of the idle cells below them are tied to the ground rail.

The number of timing cells is `timing_cells` at the top of the script and must equal TIMING_CELLS in `scripts/gen_array.py`, which a test compares. Rows share their write contact in pairs, so an odd count puts the idle cell beside the last timing cell on TWBL, in the schematic as in the layout.

| figure | value | source |
|---|---|---|
| cell | 2.40 x 2.655 um, 6.37 um² | script pitches |
| cell field, 25 columns of 16 cells | 60.0 x 42.5 um, 2549 um² | script pitches |
| array with precharge row, straps and ports | 60.0 x 49.1 um, 2945.8 um² | clire_array.area_um2 |
| area for each data bit | 11.5 um² | 2945.8 um² over 256 bits |
| extracted wiring | 859.5 fF | clire_array.wiring_fF |

`signoff/clire_array.toml` signs the array off on its own: zero errors in the KLayout deck and in Magic's full rules, an LVS match of 1223 devices and 75 ports, and the retention row on the extracted netlist. The array bench (`benches/array.sp`, measured by `clire_meas/array.py`) writes 0xA53C in row 5 and its inverse in row 4, then holds every write bitline at the level opposite to row 5's bit, R0WBL at vdd and R1WBL at 0 for 10 us. It precharges, raises RWL5 for 0.70 ns (the develop of the read access bench at ff_hot on the macro with the extracted array), and takes each data read bitline against the mean of R0BL and R1BL when RWL5 has fallen to a tenth of vdd. Every pin is driven through 1 kohm, and each read line carries the kit devices that load it in the macro outside the array (an input device of the sense amplifier, the matching load and the develop load), a half three times a data line's. gmin is 1e-15 S.

| row | limit | figure | corner | run | met |
|---|---|---|---|---|---|
| array_retention_margin | at least 50 mV | 98.5 mV (1.62 V), 223.1 mV (1.98 V) | ff_hot | `signoff run signoff/clire_array.toml`, extracted layout | yes |

## Sign-off

The project needs `signoff`, the machine's sign-off command, which reads `signoff/clire.toml` and its locked limits `signoff/clire.limits.toml`, runs every bench at the corners of its rows, and judges the figures. Its last line is the verdict. Only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

The locked limits are copied from the specification's lock with `rsync -rl --exclude pending ../shared/lock/ .` and are never edited here.

## Set-up and use

The PDK (sky130A under `$PDK_ROOT`), ngspice with d_cosim and Icarus, xschem, Magic and `signoff` must be on the machine. Two commands serve a fresh machine. The first builds everything and runs the main job, the pattern bench at the typical corner. The second runs the tests.

```
python3 -m pip install -r requirements.txt && make && signoff sim signoff/clire.toml pattern --corner tt
python3 -m pip install -r requirements.txt && make check
```

`make` netlists the xschem leaf cells into `build/xschem`, draws the array layout into `build/layout` with Magic, types the array netlist from `scripts/gen_array.py` into `spice/clire_array.spice` (generated, committed beside its script), the three-row slice of the reference and cell benches from the same script and the slice of the retention bench with writes from `scripts/gen_writes_slice.py` into `build/spice`, compiles the control logic for d_cosim into `build/logic`, and writes the bench stimuli into `build/stim`. `make check` runs pytest on the measurement scripts, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending`. `.ci/run` installs what these use and runs `make check`.

Two records are too long for CI and are make targets. `make crossings` runs each block's shortest bench once at the crossings of the specification's ranges (`crossings/`), and its results are in `doc/crossings.rst`. `make mismatch` runs the reference and offset benches over 200 fixed-seed samples at tt and writes their figures to `doc/mismatch/` and their histograms to `doc/plots/mismatch.png` with `scripts/mismatch.py`.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells, schematics and symbols |
| `spice/` | the array (generated), the decoder, the logic wrapper and the macro top |
| `layout/` | Magic script of the array layout |
| `rtl/` | control logic and its d_cosim wrapper |
| `benches/` | ngspice decks of the benches |
| `clire_meas/` | stimulus writer and measurement scripts |
| `tests/` | pytest tests of the measurement scripts |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `crossings/` | configurations of the crossing corners, which include `signoff/clire.toml` |
| `scripts/` | generators of the array and its slices, and the mismatch record |
| `doc/` | design review, design failures and crossings |
