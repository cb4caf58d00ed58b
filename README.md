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
| Q[15:0] | out | Read data. Q changes only on a read and holds through writes, idle cycles and standby. |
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

Every figure below is from the schematic (no block is drawn yet) and from the `signoff run` inside `bash .ci/run` on a clean clone of commit 88c7ed5, which ended in SIGNOFF OPEN after 3741 s on eight cores. Later commits change documents, the per-block leakage bench and its scripts outside CI, and the power-up bench's largest step, from 1 ns to 0.5 ns; the powerup row gives that bench's own figure from `signoff sim` at every corner. "Worst" is the worst over every corner and condition that the row names. A sampled row takes its statistic over 30 fixed-seed mismatch samples at each of the five corners.

| Row | What | Limit | Worst figure | Status |
|---|---|---|---|---|
| march_typ | bit errors over March C-, tt, Va 0.8 V, Vmax 1.2 V | 0 | 0 | met |
| march | bit errors over March C-, Va 0.8 V, Vmax 1.08 V | 0 | 0 at all five corners, done reached | met |
| march_0v7 | bit errors over March C-, Va 0.7 V, Vmax 1.08 V (stretch, ss_cold) | 0 | 0 | met |
| energy | energy per access over March C-, tt, Va 0.8 V, Vmax 1.2 V | 2 pJ | 1.77 pJ | met |
| access_1v08 | clock to valid Q, Va = Vmax = 1.08 V | 4 ns | 3.56 ns (ss_cold) | met |
| access_0v8 | clock to valid Q, Va 0.8 V, Vmax 1.08 V | 20 ns | 10.11 ns (ss_cold) | met |
| sense_split | bitline split at SAE, Va 0.8 V | at least 20 mV | 791.3 mV (tt) | met |
| sense_offset | latch offset sigma, Va 0.8 V | 130 mV | 6.04 mV (ss_cold) | met |
| read_snm | assisted read SNM, mean - 3 sigma | at least 120 mV | 172.2 mV (ff_hot) | met |
| write_margin | assisted write margin, mean - 3 sigma | at least 100 mV | 386.1 mV (ss_cold) | met |
| hold_leakage | hold leakage a bit, ff_hot, 1.32 V | 3 nA | 6.07 nA (cells 2.12 nA a bit, periphery 1012 nA) | not met, pending |
| powerup | highest word line over a Vmax-then-Va ramp | 100 mV | 90.7 mV (ss_cold, 0.5 ns step; 90.3 mV in the CI run with 1 ns) | met |

The sense margin goal is 755 mV. The model, the BIST bench and reset test, and the flow rows have no figure yet.

Rows of the project's own, same run, at every corner unless said:

| Row | What | Limit | Worst figure | Status |
|---|---|---|---|---|
| read_errors, read_hold, write_back_to_back | wrong Q bits in the read bench | 0 | 0 | met |
| written_bitline | written bitline when the word line rises 10% | 50 mV | 9.72 mV (ff_hot, 1.08 V) | met |
| assist_settled | assist rail off its target as the word line crosses 5%, Va 0.8 V | 30 mV | 4.2 mV (fs_hot, Vmax 1.32 V) | met |
| interlock_lead | rail settled ahead of the word line | at least 0 ns | 0.67 ns (ff_hot) | met |
| write_pulse_1v08, write_pulse_1v32 | write word line above 90% of its target | at least 0.5 ns | 0.80 ns (ff_hot, 1.08 V) | met |
| noassist_read | wrong Q bits with TM_NOASSIST | 0 | 0 | met |
| noassist_rails | rails off Va with TM_NOASSIST | 30 mV | 18.2 mV (ff_hot, Va 1.08 V) | met |
| read_snm_top_1v08, read_snm_top_1v32 | read SNM at Va = Vmax, mean - 3 sigma | at least 30 mV | 31.6 mV (ff_hot, 1.32 V) | met |
| standby_wake | a word read back after standby, then a write and a read | 0 | 0 | met |
| powerdown | highest word line with Va ramped down first | 100 mV | 64.1 mV (tt) | met |
| standby_data | cells that lost data in the leakage run | 0 | 0 | met |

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

The worst read of the bench, back-to-back reads included, is 3.56 ns on this design (CI run of commit 88c7ed5, ss_cold). A write's word line rises at the same time and stays up past the falling clock until the replica cell is written, and falls through half its swing 3.86 ns after the clock at that corner.

### Hold leakage

The leak bench enters standby as a user does, with one rising clock while CE is low, and averages both supplies over 40 us to 50 us at ff_hot, Va = Vmax = 1.32 V. The cells take 2.12 nA a bit, 543 nA in all, which leaves 225 nA for the periphery. The table gives each block's share from the per-block leakage bench, which repeats the leak bench with every block on its own supplies. `make leak-blocks` writes that split netlist from the design's cells (scripts/leakblocks.tcl) and runs the bench at ff_hot in about 150 s. Its total for this design is 1554.9 nA, or 6.07 nA a bit, as the leak bench gives. The two other columns come from runs of the same bench on two variants that were not kept. The first variant has three device-level changes (write data gates on a write data supply, stacked register pull-downs with 0.25 um pull-ups, 0.25 um decoder pull-ups and a stacked shifter pull-down). The second has standby gating: a 160 um header switches Va off the control block, the predecoders and the row selects, a switched ground serves the Vmax logic, every control output is tied low, the write drivers' data gates are held low, and VWL stays on Va. Both variants broke supply-ramp or wake runs with a time step too small, so neither is in this design.

| Block | This design (nA) | Device-level variant (nA) | Gated variant (nA) |
|---|---|---|---|
| cells (256) | 544.7 | 544.7 | 544.7 |
| column rail switches (16) | 3.5 | 3.5 | 3.5 |
| precharge and write drivers (16) | 86.6 | 46.7 | 48.2 |
| sense and output stages (16) | 90.6 | 90.6 | 90.6 |
| row decoder | 69.4 | 37.3 | 9.9 |
| word-line drivers (16) | 150.2 | 136.3 | 55.8 |
| control (lds_ctrl) | 520.6 | 352.7 | 106.3 |
| Va-present detector | 16.4 | 16.4 | 16.4 |
| VMC and VWL supply selectors | 71.1 | 71.1 | 65.1 |
| VWL rail switches | 1.7 | 0.9 | 0.9 |
| periphery | 1010.2 | 755.4 | 396.5 |
| per bit, both supplies | 6.07 | 5.08 | 3.68 |

In the gated variant the control row includes the switched predecoders and row selects, and the row decoder row holds only the row gates. Even the gated variant misses the 3 nA by about 175 nA, which is spread over the sense and output stages, the Vmax logic of the selectors and the word-line enable (PMOS that are off with Vmax across them), the word-line drivers' enable stacks and the precharge and write drivers. hold_leakage stays on the pending list with the ten attempts.

### Margins and crossings

`make margins` runs the cell and sense benches with 300 fixed-seed samples at the two worst corners of each. The lowest mean - 3 sigma is 176.4 mV for the assisted read SNM (ff_hot, limit 120 mV), 35.0 mV for the read SNM at Va = Vmax = 1.32 V (ff_hot, limit 30 mV) and 391.1 mV for the write margin (ss_cold, limit 100 mV), and the largest offset sigma is 7.26 mV (ss_cold). The run took 1944 s of wall time and 5647 s of CPU time on three jobs. The margins record in doc/ gives every figure with its command. The crossings record in doc/ gives the bitcell, sense-amplifier, read and powerup benches at the corners and supplies that the specification's ranges allow beyond the locked corners. Every row is met there, the closest being the write pulse at Va = Vmax (0.74 ns at ss, -40 C, Va = Vmax = 1.32 V, against 0.5 ns) and the power-up word line (91.7 mV at ss_cold, Vmax 1.32 V, against 100 mV). With a 1 ns largest step the power-up run stopped with a time step too small at three crossings at -40 C, and with the 0.5 ns step that the bench now takes all nine power-up runs go through. `make crossings-macro` took 3268 s of wall time and 11,355 s of CPU time on four jobs, and the power-up reruns 4,790 s of CPU time.

### Run time

The CI run of commit 88c7ed5 took 3741 s (62 min) on eight cores, against the 45 min that the plan allows (listed as ci_time). Its seven whole-macro March runs start together, and the 25 read runs, 20 wake runs, the 750 cell and sense runs and the supply-ramp runs fill the cores around them. Every deck prints ngspice's analysis time, and `tclsh scripts/cputime.tcl build/signoff/lipdualsupplysram/spec` sums it for each bench. For that run it gave:

| Bench | Runs | Analysis time (s) | Longest run (s) |
|---|---|---|---|
| march | 7 | 15189 | 2639 (ss_cold, Va 0.7 V) |
| read | 25 | 5573 | 299 |
| wake | 20 | 2319 | 137 |
| powerup | 5 | 2119 | 514 |
| powerdown | 5 | 1780 | 366 |
| leak | 1 | 172 | 172 |
| offset | 150 | 111 | 2 |
| snm | 450 | 44 | 0 |
| wm | 150 | 32 | 0 |
| all | | 27340 | |

On a machine with N cores the run takes about the total over N, and never less than the longest March run. A whole-macro deck spends over 90% of its time evaluating its PSP devices, and most of its time points sit at the largest step between edges. The supply-ramp benches need a short largest step to run through at every corner and crossing (see the design failures): 1 ns cost about 3,000 s more than the 10 ns step did, and the 0.5 ns step that the power-up bench now takes to run through at the cold crossings brings its five runs to 3,021 s (`signoff sim` of the power-up bench at every corner on five jobs).

## Setting up

The sign-off command `signoff` is a tool that the project needs, with ngspice 45, Verilator 5, Icarus Verilog, Tcl and the IHP SG13G2 kit under `PDK_ROOT`. Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

On a fresh machine, these two commands run the main job and pass the tests:

```
make sim-typ
make test
```

`make sim-typ` runs the whole macro through March C- at the typical corner. `make test` builds the BIST co-simulation library and runs the project's own tests. `bash .ci/run` does what CI does: it builds everything, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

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
