CLIRE datasheet
===============

CLIRE is a 16-word by 16-bit gain-cell eDRAM macro for SKY130 (sky130A, 1.8 V devices). It holds the lookup and counter tables of a network switch chip. Every bit is a three-transistor NMOS gain cell with a write wordline and bitline and a separate read wordline and bitline. A stored level decays by leakage, so a word must be rewritten within the retention time. The macro has no refresh of its own.

A read precharges every read bitline to VDD, raises the read wordline of the addressed row and compares each read bitline with a reference. The reference is the charge-shared mean of two replica read bitlines of the same row, one reading replica cells that hold 0 and one reading replica cells that hold 1. The replicas are written with every write of their row and leak as the data cells do, so the reference follows the cells that it judges at any corner and after any hold. Each write first sets the replica cells to the idle level of their bitlines for one delay stage, so a replica 1 is always written from 0, as a fresh data 1 is, and the reference does not depend on how often a row has been written. A 4-bit capacitor trim removes the residual error of the reference. Its code is found after reset by a search against the replicas.

Design
------

The array contains 16 rows of 16 data cells, three replica-0 and three replica-1 cells a row, a timing column and the PMOS precharge of every read line. It is drawn in Magic, extracted, and simulated as extracted in every macro testbench. The periphery (decoder, write drivers, reference generator, sense amplifiers and timing) is simulated as transistor-level schematics. The control logic is SystemVerilog and runs in Icarus inside ngspice.

::

      CLK RST_N CE WE A[3:0] DIN[15:0] TRIM_FORCE TV[3:0]
                          |
                          v
   +------------------------------------------------------+
   | clire_ctrl: input registers, trim search, trim force |----> READY, TC[3:0]
   +------------------------------------------------------+
      | row, read, write   | data, replica levels  | trim, cal        ^ sense[15:0]
      v                    v                       v                  |
   clire_decoder      clire_wdriver x16       clire_refgen            |
   WWL, RWL x16       clire_repdrv x2         4-bit trim, half step,  |
      |               WBL, R0WBL, R1WBL       share switch            |
      v                    v                       |                  |
   +------------------------------------------+    |                  |
   | clire_array (drawn and extracted)        |    |                  |
   | 16 x 16 data cells, 3 + 3 replica cells  |    |                  |
   | a row, timing column, PMOS precharge     |    |                  |
   +------------------------------------------+    |                  |
      | RBL[15:0]      | R0BL = REF_A, R1BL = REF_B <--+              |
      v                v                                              |
   clire_sense x16: isolation switches, StrongARM latch, SR latch ----+----> DOUT[15:0]
      ^
      | ISO, SAE
   timing: clire_clkbuf, clire_wpulse, clire_rphase (timing column), clire_sensegen

REF is split into two halves. REF_A is the replica-0 read bitline and feeds the REF inputs of sense amplifiers 0 to 7. REF_B is the replica-1 read bitline and feeds amplifiers 8 to 15. Each half, with its three replica cells, carries three times the capacitance of a data read bitline, so it develops as a data bitline would from one cell of the same data. After the read wordline falls the share switch joins the halves, and REF settles at the midpoint of the two replica levels. The timing column ends the develop phase. Its three cells are read with the row and discharge a bitline loaded like a data bitline, and its detector pulls every read wordline low when that bitline crosses about VDD/2. The amplifier inputs are isolated from their lines before SAE rises, so the kickback of the latches reaches no read line.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 64

   * - Pin
     - Direction
     - Width
     - Function
   * - CLK
     - input
     - 1
     - clock, 50 MHz in the testbenches, inputs registered on the rising edge
   * - RST_N
     - input
     - 1
     - asynchronous reset, active low, whose release starts the trim search
   * - CE
     - input
     - 1
     - access enable
   * - WE
     - input
     - 1
     - write when high, read when low
   * - A0 to A3
     - input
     - 4
     - word address
   * - DIN0 to DIN15
     - input
     - 16
     - write data
   * - DOUT0 to DOUT15
     - output
     - 16
     - read data, held until the next read
   * - READY
     - output
     - 1
     - high once the trim code is final (accesses while it is low are ignored)
   * - TRIM_FORCE
     - input
     - 1
     - use TV0 to TV3 in place of the searched code
   * - TV0 to TV3
     - input
     - 4
     - forced trim code, offset binary (code 8 gives no shift)
   * - TC0 to TC3
     - output
     - 4
     - trim code in use
   * - VDD, VSS
     - supply
     -
     - 1.62 to 1.98 V

Timing
------

One access takes one clock cycle. The rising edge registers CE, WE, the address and the data. While CLK is high the address is decoded and every read line is precharged. The wordlines fire after the falling edge. A write raises the write wordline for a self-timed pulse that ends before the next rising edge, and writes 0 into the row's replica-0 cells and 1 into its replica-1 cells. A read raises the read wordline and the timing wordline, and the sense amplifiers fire once the timing column has ended the develop phase. DOUT changes in the low phase of the read cycle and is valid at the next rising edge. It holds its value through writes and idle cycles until the next read.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Parameter
     - Value
   * - clock period
     - 20 ns, 50% duty cycle
   * - input change after the rising edge, testbenches
     - 5 ns, 1 kohm source, 100 ps edges
   * - wordlines fire
     - after the falling edge
   * - DOUT valid
     - before the next rising edge of the read cycle
   * - DOUT load, testbenches
     - 10 fF on each pin
   * - READY after the release of RST_N, search
     - 11 rising edges
   * - READY after the release of RST_N, TRIM_FORCE high
     - 1 rising edge
   * - TC0 to TC3
     - updated on every rising edge

At ss_cold the read wordline rises 11.0 ns after the rising edge of the read cycle and DOUT15 crosses VDD/2 about 16.5 ns after it, which leaves 3.5 ns before the next edge (read access testbench, extracted array with schematic periphery, ``signoff sim signoff/clire.toml read_access --corner ss_cold --samples 0``, the run of the read plot below). Note that the write pulse end and the read access time are rows of the results. RST_N acts asynchronously, so its release must be kept away from the rising edge of CLK. The testbenches hold it low for two cycles and release it 5 ns after a rising edge.

Retention
---------

The macro has no refresh, so the system must read and rewrite every word that it keeps within the retention time. The specification asks for at least 10 us at ff_hot, the fastest leakage of the operating range, with a 50 mV read margin left at latch enable. The retention testbench writes a word in row 5 and its inverse in row 6, so that every write bitline holds the level opposite to row 5's bits, stops the clock high and reads row 5 after 10 us and again after 20 us. The retention testbench with writes holds row 5 for 10 us while row 4 is written with the opposite data in every cycle. Their figures are the retention rows of the results.

Operating conditions
--------------------

The macro is specified from 1.62 to 1.98 V and from 0 to 85 C. It is signed off at the five corners below, with the kit's fixed mismatch seeds at tt where a row is sampled. Each row of the results names its corners. The retention rows run at ff_hot at both supply ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Passives
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.62 V
     - 0 C
     - high
   * - ff_hot
     - ff
     - 1.98 V
     - 85 C
     - low
   * - sf_cold
     - sf
     - 1.62 V
     - 0 C
     - nominal
   * - fs_hot
     - fs
     - 1.62 V
     - 85 C
     - nominal

Each block's shortest testbench was also run once at the crossings of these ranges (slow and hot, fast and cold, the mixed corners at high supply and the passives against the transistors), outside sign-off. Those results are in the Crossings document.

Start-up trim
-------------

The release of RST_N starts the search. It writes row 0 with all zeros and row 1 with all ones, each with both replica groups at the same level. Each of the four code bits is then decided, most significant first, on a calibration read of row 0 by the majority of its 16 amplifier outputs: more than 8 clear the bit and a tie keeps it. Row 0 holds zeros in every cell, so its lines carry no cell current and the amplifiers compare REF with lines that hold the replicas' own level, whatever the cells' read current. Row 1 is written but not read by the search. A calibration read is a normal read with a half-step capacitor stepped on REF, so the successive approximation rounds to the nearest code. The amplifier outputs of each calibration read are taken into a capture register at the end of the read's cycle and counted in the next, so a bit takes two cycles. READY rises 11 cycles after the release, and TC0 to TC3 show the code under test while the search runs.

The contents of rows 0 and 1 are lost at every reset with the search. They may be written once READY is high.

With TRIM_FORCE high at the release the search is skipped, the code is taken from TV0 to TV3 and READY rises at the first rising edge. TRIM_FORCE may also be raised after READY. The code then follows TV0 to TV3 from the next rising edge, which is how the trim testbench reads at each of the 16 codes. When TRIM_FORCE returns low the searched code is restored at the next rising edge, or code 8 after a forced start.

The trim is offset binary. Its step and its reach on either side of code 8 are rows of the results (trim_step, refgen_step and refgen_span).

Results
-------

The table below lists every row of the sign-off configurations of the macro and of the drawn array, locked rows of the specification and the project's own rows. Each figure comes from the run named in the Run column, and the Source column gives what that testbench simulates.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Source
     - Simulated circuit
   * - extracted array
     - the macro with the drawn and extracted array and schematic periphery, or the array alone (array_retention_margin)
   * - schematic slice
     - the macro with rows 0, 1 and 5 as cells, the other rows standing in by their idle devices, and the wiring of every port net extracted from the drawn array (the retention testbench with writes has a slice of its own)
   * - schematic block
     - one block as a schematic with its loads
   * - model
     - the behavioural model against a transistor hold run
   * - RTL and the flow
     - the control logic in Icarus and through the kit's stock OpenROAD flow

Rows whose status ends in pending are listed in ``signoff/pending`` with their figures, and no release is cut while one stands. The causes of the missed rows and the fixes that were tried are given in the Design failures document, and the review findings behind the project's rows in the Design review document. A sampled row gives the range over its samples, and a row with a sigma statistic gives the sigma.

The table is written by ``scripts/datasheet_table.py`` from the ``spec/values.csv`` and ``spec/table.md`` of a whole ``signoff run`` of each configuration, and is not edited by hand:

::

   python3 scripts/datasheet_table.py build/signoff/clire build/signoff/clire_array --run "NAME OF THE RUN"

Every row below comes from the clean-clone ``.ci/run`` of commit 8e53d9b, as its Run column gives. The power row is the macro without its control logic, which runs in Icarus in the power testbench and draws nothing there. The logic's power under the power pattern is not simulated. The flow estimates the logic at 0.814 mW at the typical corner from an activity of 0.1 on every input; that is an estimate, not a figure of the power pattern.

.. include:: datasheet_rows.rst

Plots
-----

Every plot is written by ``scripts/plots.py`` and repeated with ``make plots``, which runs each testbench once with ``signoff sim ... --samples 0`` into ``build/plots`` and then draws. Each title names its run and source.

.. figure:: plots/read.png

   A read of 0x8000 from row 15 after a read of 0x0000, at ss_cold (read access testbench, extracted array, ``make plots-read``). RBL15 holds a 1 and falls, RBL0 holds a 0 and stays near VDD, and REF_A and REF_B meet at the share before SAE rises. The dotted line marks DOUT15 crossing VDD/2.

.. figure:: plots/trim.png

   Reference error against the trim code at tt (trim testbench on the schematic slice with the extracted wiring at a relative tolerance of 1e-4, ``signoff sim signoff/clire.toml trim --corner tt --samples 0``, drawn by ``scripts/plots.py trim``). Each point is a read of row 5 at a forced code. The square is the first read after the write at the searched code and the triangle the read after it, 9.36 and 7.17 mV. The search of row-0 reads lands on code 8 where code 7 is best (-0.48 mV), because its calibration reads sit 7.4 to 9.2 mV below a normal read (see the design failures).

.. figure:: plots/array.png

   The drawn array, rendered from the GDS written by ``make layout`` with the kit's layer colours (``make plots-array``). Implant and well layers are hidden.

.. figure:: plots/retention.png

   Worst read margin against hold time at ff_hot for both supplies, from the model testbench (``make plots-retention``). The solid lines are the transistors' hold run (schematic cells with the drawn array's wiring, one word's columns, the replicas and the share at code 8) and the dashed lines the behavioural model with its parameters from block simulations at the same corner and supply. Retention is where a curve crosses the 50 mV line: 433 us (transistors) and 403 us (model) at 1.62 V, 752 us and 769 us at 1.98 V. The hold run reads at code 8 with no search. Its first reads come after 100 us (1.62 V) and 192 us (1.98 V), so the plot does not show the 10 us point that the macro's retention testbench takes on the extracted array (153.4 mV at 1.62 V).

The histograms of the reference error and the latch offset are drawn from the 200-sample record of ``make mismatch``, run once on the design of the clean-clone CI run (commit a22a02b), before the cell's write device was widened, with the offset testbench of that time, whose single amplifier carried loads from before the develop loads. After the trim the reference error lies between 0.07 and 26.5 mV, and 23 of the 200 samples exceed 15 mV. At the reset code it lies between 4.1 and 10.8 mV. The errors after the trim fall into clusters about one trim step apart, near 1, 9, 17 and 25 mV. That fits a search that ends one code below the reset code in some samples, at the reset code in others, and one or two codes above it in the rest, but the reference testbench does not print the searched code. The latch offset sigma is 11.1 mV. The figures of every sample are in ``doc/mismatch``.

.. figure:: plots/mismatch.png

   Reference error after the trim and at code 8 over the sampled reference testbench (schematic slice), and the latch offset over the sampled offset testbench (schematic sense amplifier), at tt. The dashed line is the specification's 15 mV.
