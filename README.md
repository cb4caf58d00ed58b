# lipdualsupplysram

lipdualsupplysram is a 256-bit (16 words of 16 bits) single-port SRAM hard macro on IHP SG13G2, built from sg13_lv devices. It runs from a variable supply Va (0.8 V to Vmax) and a fixed supply Vmax (1.08 V to 1.32 V). Bitlines and periphery stay at Va. On a read every column's cell supply is switched to Vmax before the word line rises (read assist), and on a write the word line is level-shifted to Vmax while the cell supply stays at Va (write assist). Cell n-wells sit at Vmax. The test pin TM_NOASSIST turns both assists off, so that a tester can bin dies by their first-fail Va with and without assist. A March C- BIST controller in SystemVerilog drives the transistor macro in co-simulation.

## Block diagram

```
            CLK CE WE A[3:0] TM_NOASSIST            D[15:0]        Q[15:0]
                     |                                 |              ^
              +------v------+  RDA/RDAB        +-------v--------------+----+
              |  lds_ctrl   |--> lds_supsel -->| 16 x lds_column           |
              | registers,  |  GMAXC, GVAC    |  lds_railsw (VMC)         |
              | phases,     |  PRE_B WDE SAE  |  16 x lds_bitcell         |
              | replica     |---------------->|  lds_prewr                |
              +--+---+---+--+                 |  lds_sense                |
            A_reg| ROWEN | WLENB              +---------+-----------------+
              +--v---v---+ WLB[15:0] +------------------v+
              | lds_rowdec|--------->| 16 x lds_wldrv    |--WL[15:0]--> columns
              +-----------+          +---------^---------+
                                               | VWL
                     WBA/WBAB --> lds_supsel --> 8 x lds_railsw
   lds_vadet (on VMAX) holds the selectors on VA and the word lines low until Va is present
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | The rising edge starts an access. A read senses at the falling edge, so the high time sets the read access. |
| CE | in | Access enable, registered at the rising edge. A rising edge with CE low puts the macro in standby. |
| WE | in | 1 writes D, 0 reads into Q. Registered at the rising edge. |
| A[3:0] | in | Word address, registered at the rising edge. |
| D[15:0] | in | Write data, registered at the rising edge. |
| Q[15:0] | out | Read data. Q changes only on a read and holds through writes, idle cycles and standby. Each Q is specified with 20 fF of load; more load lengthens the read access. |
| TM_NOASSIST | in | 1 keeps the cell supply and the word line at Va (test mode). Registered, and static during a test. |
| VA, VMAX, VSS | supply | Variable supply (0.8 V to Vmax), fixed supply (1.08 V to 1.32 V), ground. Vmax comes up first and goes down last. |

Inputs are set up before the rising edge and held for 1 ns after it. Standby is entered by a rising clock edge with CE low, after which the clock can be held low or keep running. In standby precharge stays on, every word line is low, the cell supplies and VWL sit at Va and Q keeps its data. No node of the macro floats in standby, so it is left by the next rising edge with CE high, which is an ordinary access with no wake-up cycle.

## Clock

The clock's period and high time at each Va are set once, in benches/clock.inc, and every bench that clocks the macro takes them from there.

| Va | Period | High time |
|---|---|---|
| 1.0 V to Vmax | 6 ns | 2.6 ns |
| 0.75 V to 1.0 V | 14 ns | 7 ns |
| below 0.75 V (stretch) | 24 ns | 14 ns |

The sense amplifiers fire at the falling edge. The assist selects and the replica rail start from the clock pin itself, with the read and write decoded from the input registers' masters, and a write's word line ends when a replica cell on the dummy row has been written, with a backstop from the sense delay chain, not at the falling edge. The high time therefore has to cover the read alone.

## Results

The figures below are from the `signoff run` inside `bash .ci/run` on a clean clone of commit 9e164c3, which ended with SIGNOFF PASS for the slice's configuration and SIGNOFF OPEN for the macro's, after 3745 s on eight cores. Every column of the whole-macro benches (read, March, wake, leak, power-up and power-down) is the extracted slice, so the rows marked "extracted" judge the whole macro with its columns drawn and the rest of its blocks from their schematics. signoff's own table marks every row of the macro's configuration "on the schematic"; the pending list records why that label is wrong for the extracted column. The cell margins and the sense offset are from the schematic cells with 30 fixed-seed mismatch samples at each of the five corners. "Worst" is the worst over every corner and condition that the row names. Access figures are with 20 fF on each Q.

| Row | What | Limit | Worst figure | Status |
|---|---|---|---|---|
| march_typ | bit errors over March C-, tt, Va 0.8 V, Vmax 1.2 V | 0 | 0 (extracted) | met |
| march | bit errors over March C-, Va 0.8 V, Vmax 1.08 V | 0 | 0 at all five corners (extracted), done reached | met |
| march_0v7 | bit errors over March C-, Va 0.7 V, Vmax 1.08 V (stretch, ss_cold) | 0 | 1128 (extracted; 0 on the schematic) | not met, stretch, on the pending list |
| energy | energy per access over March C-, tt, Va 0.8 V, Vmax 1.2 V | 2 pJ | 1.97 pJ (extracted; 1.77 pJ on the schematic) | met |
| access_1v08 | clock to valid Q, Va = Vmax = 1.08 V | 4 ns | 3.80 ns (ss_cold, extracted) | met |
| access_0v8 | clock to valid Q, Va 0.8 V, Vmax 1.08 V | 20 ns | 11.13 ns (ss_cold, extracted) | met |
| sense_split | bitline split at SAE, Va 0.8 V | at least 20 mV | 710.4 mV (ss_cold, extracted) | met |
| sense_offset | latch offset sigma, Va 0.8 V | 130 mV | 6.06 mV (ss_cold, schematic) | met |
| read_snm | assisted read SNM, mean - 3 sigma | at least 120 mV | 172.2 mV (ff_hot, schematic) | met |
| write_margin | assisted write margin, mean - 3 sigma | at least 100 mV | 386.1 mV (ss_cold, schematic) | met |
| hold_leakage | hold leakage a bit, ff_hot, 1.32 V | 3 nA | 6.10 nA (extracted) | not met, pending |
| powerup | highest word line over a Vmax-then-Va ramp | 100 mV | 90.9 mV (ss_cold, extracted) | met |

The sense margin goal, the split less six offset sigmas, is 674.1 mV (755 mV on the schematic column). The model, the BIST bench and reset test, and the flow rows have no figure yet.

Rows of the project's own, same run, at every corner unless said:

| Row | What | Limit | Worst figure | Status |
|---|---|---|---|---|
| read_errors, read_hold, write_back_to_back | wrong Q bits in the read bench | 0 | 0 (extracted) | met |
| read_errors_1v0 | wrong Q bits, Va 1.0 V, Vmax 1.08 V, 6 ns clock | 0 | 0 (extracted) | met |
| access_1v0 | clock to valid Q, Va 1.0 V, Vmax 1.08 V | 5 ns | 4.15 ns (ss_cold, extracted) | met |
| q_hold_rail | Q's distance from its rail 0.1 ns before each rising clock | 20 mV | 37.0 mV (fs_hot, Va 1.0 V, extracted) | not met, pending |
| written_bitline | written bitline when the word line rises 10% | 50 mV | 13.4 mV (ff_hot, 1.08 V, extracted) | met |
| assist_settled | assist rail off its target as the word line crosses 5%, Va 0.8 V | 30 mV | 5.5 mV (ff_hot, Vmax 1.32 V, extracted) | met |
| interlock_lead | rail settled ahead of the word line | at least 0 ns | 0.69 ns (ff_hot, extracted) | met |
| write_pulse_1v08, write_pulse_1v32 | write word line above 90% of its target | at least 0.5 ns | 0.65 ns (ff_hot, 1.08 V, extracted) | met |
| noassist_read | wrong Q bits with TM_NOASSIST | 0 | 0 (extracted) | met |
| noassist_rails | rails off Va with TM_NOASSIST | 30 mV | 21.1 mV (ff_hot, Va 1.08 V, extracted) | met |
| read_snm_top_1v08, read_snm_top_1v32 | read SNM at Va = Vmax, mean - 3 sigma | at least 30 mV | 31.6 mV (ff_hot, 1.32 V, schematic) | met |
| standby_wake | a word read back after standby, then a write and a read | 0 | 0 (extracted) | met |
| powerdown | highest word line with Va ramped down first, from 0.1 us | 100 mV | 11.8 mV (fs_hot, extracted) | met |
| standby_data | cells that lost data in the leakage run | 0 | 0 (extracted) | met |

The slice's own configuration, signoff/lds_column.toml, has one row on the slice alone: column_split, the bitline split 1 ns after the word line crosses half Va with row 15 read and the other cells holding the opposite data, at least 92 mV (six sigmas of the 12 mV offset budget and 20 mV). It gives 307.1 mV at ss_cold, and the slice's DRC, LVS and extraction pass.

### Access at Va = Vmax = 1.08 V

The read access is the clock's high time, the falling clock to SAE and SAE to Q. At ss_cold, Va = Vmax = 1.08 V the read bench gives the timeline below (hand run of the deck that `signoff sim` wrote, with waveforms saved, on the design before its dummy row moved from VWL to Va, which at Va = Vmax feed it at the same level, and before the word-line supply's switch pairs and decoupling were doubled).

| Step | Time |
|---|---|
| clock to assist select | 0.07 ns |
| clock to replica rail at mid-swing | 1.33 ns |
| clock to word line at 10% | 2.07 ns |
| clock high time | 2.60 ns |
| falling clock to SAE | 0.43 ns |
| SAE to Q at half Va | 0.49 ns |
| clock to Q | 3.53 ns |

The worst read of the bench, back-to-back reads included, was 3.56 ns on the schematic column (CI run of commit 88c7ed5, ss_cold) and is 3.80 ns on the extracted column (`signoff sim` of the read bench at ss_cold). The extracted wiring of SAE and Q adds most of the difference to the falling clock to SAE and to SAE to Q; the layout section gives the figures. A write's word line rises at the same time and stays up past the falling clock until the replica cell is written, and falls through half its swing 3.86 ns after the clock at that corner (schematic).

### Hold leakage

The leak bench enters standby with one rising clock while CE is low and averages both supplies over 40 us to 50 us at ff_hot, Va = Vmax = 1.32 V. On the extracted column it gives 6.10 nA a bit (`signoff sim` of the leak bench at ff_hot), against 3 nA, so hold_leakage stays on the pending list with its attempts. The cells take about 2.1 nA a bit and the periphery about 1010 nA. The per-block split, the two variants that were tried and the plan that comes next (the cells' own ground rail, VSSC, biased in standby) are in the hold leakage record in doc/.

### Margins and crossings

`make margins` runs the cell and sense benches with 300 fixed-seed samples at the two worst corners of each. The lowest mean - 3 sigma is 176.4 mV for the assisted read SNM (ff_hot, limit 120 mV), 35.0 mV for the read SNM at Va = Vmax = 1.32 V (ff_hot, limit 30 mV) and 391.1 mV for the write margin (ss_cold, limit 100 mV), and the largest offset sigma is 7.26 mV (ss_cold). The run took 1944 s of wall time and 5647 s of CPU time on three jobs. The margins record in doc/ gives every figure with its command. The crossings record in doc/ gives the bitcell, sense-amplifier, read and powerup benches at the corners and supplies that the specification's ranges allow beyond the locked corners. Every row is met there, the closest being the write pulse at Va = Vmax (0.74 ns at ss, -40 C, Va = Vmax = 1.32 V, against 0.5 ns) and the power-up word line (91.7 mV at ss_cold, Vmax 1.32 V, against 100 mV). With a 1 ns largest step the power-up run stopped with a time step too small at three crossings at -40 C, and with the 0.5 ns step that the bench now takes all nine power-up runs go through. `make crossings-macro` took 3268 s of wall time and 11,355 s of CPU time on four jobs, and the power-up reruns 4,790 s of CPU time. These crossing runs were made on the schematic column and have not been repeated on the extracted one.

### Run time

The CI run of commit 9e164c3 took 3745 s (62 min) on eight cores, against the 45 min that the plan allows (listed as ci_time). `make test` and `make layout` take about a minute and the slice's configuration about 15 s; the rest is the macro's configuration, whose decks took 27,738 s of ngspice analysis time (`tclsh scripts/cputime.tcl build/signoff/lipdualsupplysram/spec`):

| Bench | Runs | Analysis time (s) | Longest run (s) |
|---|---|---|---|
| march | 7 | 14435 | 2347 (ss_cold, Va 0.7 V) |
| read | 30 | 6453 | 272 |
| powerup | 5 | 3089 | 630 |
| wake | 20 | 2017 | 116 |
| powerdown | 5 | 1483 | 313 |
| leak | 1 | 128 | 128 |
| offset | 150 | 78 | 1 |
| snm | 450 | 34 | 0 |
| wm | 150 | 22 | 0 |
| all | | 27738 | |

The extracted column holds 145 devices against 134 in the schematic. A read run on it at ss_cold takes 162 to 190 s against 159 to 165 s on the schematic column (`signoff sim`), and the March runs took no longer than in the CI run before the column was drawn. The run-time record in doc/ keeps the analysis of where the time goes.

## Layout

The column slice, lds_column, is drawn in Magic from the kit's device generators. layout/lds_column.tcl draws each block from its own script in layout/ and stacks them: the sense amplifier at the bottom, then the precharge and write driver, the cell-supply switch pair and the 16 cells, row 0 at the bottom. `make layout` writes build/layout/lds_column.gds and the picture below (sense amplifier on the left, row 15 on the right), and `make lvs` and `make pex-column` check and extract it through signoff.

![lds_column](doc/lds_column.png)

The slice is as wide as a cell, so 16 slices abut into the array. Cells are mirrored in pairs and share their bitline contacts and the VSSC and VMC contacts on their common edge, with a tap row at each end of the array. BL and BLB run on Metal2 at 0.4 um from each edge, VMC on Metal2 down the middle. The word lines, VSSC, the supplies and the control lines (PRE_B, WDE, SAE, GMAX, GVA) run across the slice on Metal3, and Metal4 straps join the pieces of each supply and of VSSC inside the slice. The sense amplifier's latch pair and isolation pair are common-centroid quads with a dummy at each end, and its sense nodes are mirror images about the slice's centre.

| Block | Width x height (um) | Area (um2) |
|---|---|---|
| lds_bitcell | 4.0 x 1.2 | 4.8 |
| 16 cells with their tap rows | 4.0 x 22.0 | 88 |
| lds_railsw | 4.0 x 4.7 | 18.8 |
| lds_prewr | 4.0 x 7.1 | 28.4 |
| lds_sense | 4.0 x 31.1 | 124 |
| lds_column | 4.06 x 65.6 | 266.3 |

The cell is 4.8 um2, above the 4 um2 that the plan hoped for under logic rules, because the generators' devices each bring their own contacts and the two 0.5 um pull-up gates set the width. The slice's extraction holds 145 devices (134 in the schematic, the difference being split fingers and the sense amplifier's six dummies) and 588 capacitors, 125.7 fF of wiring in all. DRC is clean and LVS matches (`signoff run signoff/lds_column.toml`, SIGNOFF PASS).

### Extracted against schematic

Every column of the whole-macro benches is the extracted slice. lds_wires now holds only what no slice holds: the word line from its driver to the first column (1 fF) and a sixteenth of the VWL trunk (0.3 fF) for each row. The wiring of one column, summed from the extracted netlist's capacitors, against the estimates that lds_wires held before:

| Net | Estimate (fF) | Extracted (fF) |
|---|---|---|
| BL | 10 | 8.5 |
| BLB | 10 | 8.5 |
| VMC | 7 | 8.8 |
| word line, one column | 6 for the whole row | 2.0 (32 for 16 columns) |
| SAE, one column | not estimated | 9.2 |

The read bench at ss_cold gives these figures (`signoff sim` of the read bench at ss_cold; the schematic figures from a copy with the schematic column, its dotted presets and the earlier lds_wires):

| Figure | Limit | Schematic | Extracted slice |
|---|---|---|---|
| access_1v08, Va = Vmax = 1.08 V | 4 ns | 3.59 ns | 3.80 ns |
| access_0v8, Va 0.8 V, Vmax 1.08 V | 20 ns | 10.22 ns | 11.13 ns |
| sense_split, bitline split at SAE, Va 0.8 V | at least 20 mV | 797.3 mV | 710.4 mV |

The first drawing of the sense amplifier, 45 um tall with its devices in one column, carried 19.7 fF on SAE and 11 to 12 fF on Q and on each sense node, and gave 4.08 ns for access_1v08 at ss_cold. Redrawn two devices a row at 31.1 um, it carries 9.2 fF on SAE and 5.5 fF on Q, which gives the 3.80 ns above. A larger SAE driver in lds_ctrl was tried on the first drawing and made it slower (4.11 ns), because the larger predriver loads the first clock inverter.

## Setting up

The sign-off command `signoff` is a tool that the project needs, with ngspice 45, Verilator 5, Icarus Verilog, Tcl and the IHP SG13G2 kit under `PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

On a fresh machine, these two commands run the main job and pass the tests:

```
make sim-typ
make test
```

`make sim-typ` runs the whole macro through March C- at the typical corner. `make test` builds the BIST co-simulation library and runs the project's own tests. `bash .ci/run` does what CI does: it builds everything, runs `make test` and `make layout`, runs `signoff run` on every configuration in `signoff/` (the slice's, signoff/lds_column.toml, and the macro's) and prints `signoff/pending`.

| Target | What it does |
|---|---|
| sim-typ | whole macro through March C- at tt, Va 0.8 V, Vmax 1.2 V |
| corners | every transistor bench at every corner of its rows, without mismatch |
| leak-blocks | the leak bench with every block on its own supplies, at ff_hot |
| margins | read SNM (Va 0.8 V and Va = Vmax) at ff_hot and fs_hot, write margin and sense offset at ss_cold and sf_cold, 300 samples each |
| crossings | bitcell benches without mismatch and the sense offset with 30 samples, at the crossings of the specification's ranges |
| crossings-mismatch | bitcell rows with 30 samples at the crossings |
| crossings-macro | read and powerup benches at the crossings |
| bist | the co-simulation library of the March C- controller (Verilator, through ngspice's vlnggen) |
| layout | the column slice in Magic from the kit's device generators (build/layout/lds_column.gds) and its picture in doc/ |
| lvs | the kit's DRC and the LVS match of the slice, through signoff |
| pex-column | the slice's capacitance-only extraction, build/extracted/lds_column.spice |
| presets | the cell presets of the whole-macro benches, named as in the extracted column |
| test | the BIST testbench, the co-simulation smoke decks, the measurement-code tests, the run-time table test, the per-block leakage netlist test and the cell preset writer test |

## Files

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; lds_column and lds_macro are the levels above |
| layout/ | the Magic scripts of the column slice, one a block, and lds_column.tcl that stacks them |
| benches/ | ngspice testbenches, their presets, the bench clock and the SNM post script |
| crossings/ | the configuration of the crossing corners, for `signoff sim` only |
| scripts/ | the cell preset writer, the sample table script, the run-time table script, the per-block leakage writer and the layout picture script |
| rtl/ | the March C- controller and its co-simulation wrapper |
| signoff/ | the sign-off configurations of the macro and of the drawn slice, the locked limits and the pending list |
| tests/ | the project's own tests; tests/cases holds their inputs and tests/faults the planted faults |
| doc/ | the design review, the design failures, the margins, crossings, leakage and run-time records, and the slice's picture |
