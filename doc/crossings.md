# Crossings

The locked corners pair slow devices with -40 C and fast devices with 105 C, take the resistors and MIM capacitors at their worst case with slow devices and their best case with fast ones, and run the cell and sense rows at Va 0.8 V, Vmax 1.08 V. The specification allows Va from 0.8 V to Vmax, Vmax from 1.08 V to 1.32 V and -40 C to 105 C, so the crossings below are legal operating points that no locked corner reaches. Before the corners count as closed, each block's shortest bench runs once at every crossing, outside CI.

| Crossing | Process | Temperature | Resistors and capacitors | Va | Vmax |
|---|---|---|---|---|---|
| ss_hot | ss | 105 C | wcs | row's | row's |
| ff_cold | ff | -40 C | bcs | row's | row's |
| ff_wcs | ff | 105 C | wcs | row's | row's |
| ss_bcs | ss | -40 C | bcs | row's | row's |
| ss_cold, ff_hot, sf_cold, fs_hot at Vmax 1.32 V | locked | locked | locked | 0.8 V | 1.32 V |
| ss_cold at Va = Vmax = 1.32 V | ss | -40 C | wcs | 1.32 V | 1.32 V |

"Row's" means the conditions of each row of the bench: Va 0.8 V, Vmax 1.08 V for the read SNM, write margin and offset, and Va = Vmax = 1.08 V and 1.32 V for the read SNM at the top of the range.

| Block | Shortest bench | Rows that it holds |
|---|---|---|
| bitcell | snm, wm | read_snm, read_snm_top_1v08, read_snm_top_1v32, write_margin |
| sense amplifier | offset | sense_offset |
| control block, row decoder, word-line drivers, supply selectors, precharge and write | read | every row of the read bench |
| Va-present detector | powerup | powerup |

## Configuration

The four new corners are [[corner]] entries of crossings/lipdualsupplysram_crossings.toml. That file includes signoff/lipdualsupplysram.toml, and with it every bench, every project row and the locked limits, and adds nothing else. CI runs only the configurations in signoff/, so the crossings never enter a CI run. Use the file with `signoff sim` alone, because it is no sign-off configuration of its own. The supply crossings take the locked corners with `--at`.

Note that `signoff sim --samples 0` leaves out every row with samples, so the snm and wm benches then run at the corner's own supplies (Va = Vmax = 1.32 V at ff_cold and ff_wcs). The make targets therefore give each condition with `--at`.

## Running the crossings

```
make crossings JOBS=3
make crossings-macro JOBS=3
```

`make crossings` runs the snm and wm benches without mismatch at every crossing and condition, and the offset bench with 30 fixed-seed samples, because its row is a sigma that a run without mismatch cannot give. scripts/samples.tcl prints the offset statistics. `make crossings-macro` runs the read and powerup benches at every crossing, the read bench at every condition of its rows, and goes on past a failed command. Its results go to build/crossings/macro*. Note that with `--at` signoff judges every row of the bench at that one condition, so read only the lines of rows whose own conditions match the run.

## Results

Each figure below is from one run on the schematic, made by the command in the last column (listed under the table). The snm and wm figures are without mismatch and are held directly to the row's limit, so a pass shows that the nominal cell keeps its margin there. The sampled rows at the locked corners give the spread to set against it: a sigma of 12 to 15 mV for the read SNM and 20 mV for the write margin (Cell and sense margins, Choice of corners). The offset figure is the sigma of 30 samples, held to the sense_offset row.

| Block | Bench | Crossing | Figure | Pass or miss | Command |
|---|---|---|---|---|---|
| bitcell | snm | ss_hot, Va 0.8 V, Vmax 1.08 V | 314.6 mV (read_snm, at least 120 mV) | pass | C1 |
| bitcell | snm | ff_cold, Va 0.8 V, Vmax 1.08 V | 306.1 mV (read_snm) | pass | C1 |
| bitcell | snm | ff_wcs, Va 0.8 V, Vmax 1.08 V | 228.0 mV (read_snm) | pass | C1 |
| bitcell | snm | ss_bcs, Va 0.8 V, Vmax 1.08 V | 374.2 mV (read_snm) | pass | C1 |
| bitcell | snm | ss_hot, Va = Vmax = 1.08 V | 187.7 mV (read_snm_top_1v08, at least 30 mV) | pass | C2 |
| bitcell | snm | ff_cold, Va = Vmax = 1.08 V | 179.1 mV (read_snm_top_1v08) | pass | C2 |
| bitcell | snm | ff_wcs, Va = Vmax = 1.08 V | 106.7 mV (read_snm_top_1v08) | pass | C2 |
| bitcell | snm | ss_bcs, Va = Vmax = 1.08 V | 241.5 mV (read_snm_top_1v08) | pass | C2 |
| bitcell | snm | ss_hot, Va = Vmax = 1.32 V | 189.6 mV (read_snm_top_1v32, at least 30 mV) | pass | C3 |
| bitcell | snm | ff_cold, Va = Vmax = 1.32 V | 173.7 mV (read_snm_top_1v32) | pass | C3 |
| bitcell | snm | ff_wcs, Va = Vmax = 1.32 V | 90.4 mV (read_snm_top_1v32) | pass | C3 |
| bitcell | snm | ss_bcs, Va = Vmax = 1.32 V | 254.8 mV (read_snm_top_1v32) | pass | C3 |
| bitcell | snm | ss_cold, Va 0.8 V, Vmax 1.32 V | 487.3 mV (read_snm) | pass | C4 |
| bitcell | snm | ff_hot, Va 0.8 V, Vmax 1.32 V | 304.5 mV (read_snm) | pass | C4 |
| bitcell | snm | sf_cold, Va 0.8 V, Vmax 1.32 V | 470.1 mV (read_snm) | pass | C4 |
| bitcell | snm | fs_hot, Va 0.8 V, Vmax 1.32 V | 323.0 mV (read_snm) | pass | C4 |
| bitcell | snm | ss_cold, Va = Vmax = 1.32 V | 254.8 mV (read_snm_top_1v32) | pass | C5 |
| bitcell | wm | ss_hot, Va 0.8 V, Vmax 1.08 V | 538.5 mV (write_margin, at least 100 mV) | pass | C1 |
| bitcell | wm | ff_cold, Va 0.8 V, Vmax 1.08 V | 550.2 mV (write_margin) | pass | C1 |
| bitcell | wm | ff_wcs, Va 0.8 V, Vmax 1.08 V | 638.4 mV (write_margin) | pass | C1 |
| bitcell | wm | ss_bcs, Va 0.8 V, Vmax 1.08 V | 457.3 mV (write_margin) | pass | C1 |
| bitcell | wm | ss_cold, Va 0.8 V, Vmax 1.32 V | 707.3 mV (write_margin) | pass | C4 |
| bitcell | wm | ff_hot, Va 0.8 V, Vmax 1.32 V | 889.9 mV (write_margin) | pass | C4 |
| bitcell | wm | sf_cold, Va 0.8 V, Vmax 1.32 V | 710.5 mV (write_margin) | pass | C4 |
| bitcell | wm | fs_hot, Va 0.8 V, Vmax 1.32 V | 889.8 mV (write_margin) | pass | C4 |
| bitcell | wm | ss_cold, Va = Vmax = 1.32 V | 516.5 mV (write_margin) | pass | C5 |
| sense amplifier | offset | ss_hot, Va 0.8 V, Vmax 1.08 V | sigma 5.91 mV, mean -0.7 mV (sense_offset, at most 130 mV) | pass | C6 |
| sense amplifier | offset | ff_cold, Va 0.8 V, Vmax 1.08 V | sigma 5.91 mV, mean -1.0 mV | pass | C6 |
| sense amplifier | offset | ff_wcs, Va 0.8 V, Vmax 1.08 V | sigma 5.91 mV, mean 0.1 mV | pass | C6 |
| sense amplifier | offset | ss_bcs, Va 0.8 V, Vmax 1.08 V | sigma 6.04 mV, mean -0.5 mV | pass | C6 |
| sense amplifier | offset | ss_cold, Va 0.8 V, Vmax 1.32 V | sigma 6.04 mV, mean -0.5 mV | pass | C7 |
| sense amplifier | offset | ff_hot, Va 0.8 V, Vmax 1.32 V | sigma 5.91 mV, mean 0.1 mV | pass | C7 |
| sense amplifier | offset | sf_cold, Va 0.8 V, Vmax 1.32 V | sigma 5.98 mV, mean -1.0 mV | pass | C7 |
| sense amplifier | offset | fs_hot, Va 0.8 V, Vmax 1.32 V | sigma 5.75 mV, mean 0.4 mV | pass | C7 |
| sense amplifier | offset | ss_cold, Va = Vmax = 1.32 V | sigma 5.94 mV, mean -0.1 mV | pass | C8 |

| Command | What was run |
|---|---|
| C1 | `signoff sim crossings/lipdualsupplysram_crossings.toml snm wm --corner ss_hot,ff_cold,ff_wcs,ss_bcs --at vdd=0.8 --at vmax=1.08 --samples 0 -j 1 --out build/crossings/cells` |
| C2 | `signoff sim crossings/lipdualsupplysram_crossings.toml snm --corner ss_hot,ff_cold,ff_wcs,ss_bcs --at vdd=1.08 --at vmax=1.08 --samples 0 -j 1 --out build/crossings/cells_top_1v08` |
| C3 | `signoff sim crossings/lipdualsupplysram_crossings.toml snm --corner ss_hot,ff_cold,ff_wcs,ss_bcs --at vdd=1.32 --at vmax=1.32 --samples 0 -j 1 --out build/crossings/cells_top_1v32` |
| C4 | `signoff sim crossings/lipdualsupplysram_crossings.toml snm wm --corner ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.8 --at vmax=1.32 --samples 0 -j 2 --out build/crossings/cells_vmax` |
| C5 | `signoff sim crossings/lipdualsupplysram_crossings.toml snm wm --corner ss_cold --at vdd=1.32 --at vmax=1.32 --samples 0 -j 2 --out build/crossings/cells_top` |
| C6 | `signoff sim crossings/lipdualsupplysram_crossings.toml offset --corner ss_hot,ff_cold,ff_wcs,ss_bcs --samples 30 -j 2 --out build/crossings/offset` |
| C7 | `signoff sim crossings/lipdualsupplysram_crossings.toml offset --corner ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.8 --at vmax=1.32 --samples 30 -j 2 --out build/crossings/offset_vmax` |
| C8 | `signoff sim crossings/lipdualsupplysram_crossings.toml offset --corner ss_cold --at vdd=1.32 --at vmax=1.32 --samples 30 -j 1 --out build/crossings/offset_top` |

No bitcell or sense-amplifier row is missed at any crossing. The lowest figure is the read SNM at ff_wcs, Va = Vmax = 1.32 V (90.4 mV without mismatch). The bitcell bench holds no resistor or capacitor, so ff_wcs and ss_bcs give exactly the figures of ff_hot and ss_cold, and that case is the read_snm_top_1v32 row at ff_hot (mean - 3 sigma 31.6 mV in CI's 30 samples, 35.0 mV in 300). The offset bench feeds the latch through kit poly resistors and loads the bitlines with MIM capacitors, but every sample at ff_wcs and ss_bcs gave the offset of the same sample at ff_hot and ss_cold, so the passive corners move the flip point by less than the search's 0.29 mV step. Vmax reaches the offset bench only through the column cell, whose word line is low, and at Vmax 1.32 V every sample again gave its offset at Vmax 1.08 V.

### With mismatch

The bitcell rows were also run with their 30 fixed-seed samples at every crossing (`make crossings-mismatch`, which ran as the three commands C9 to C11 with `-j 1`). Every row is met, and ff_wcs and ss_bcs repeat the figures of ff_hot and ss_cold. The figures are mean - 3 sigma in mV.

| Crossing | read_snm (at least 120) | read_snm_top_1v08 (at least 30) | read_snm_top_1v32 (at least 30) | write_margin (at least 100) | Command |
|---|---|---|---|---|---|
| ss_hot | 261.8 | 134.8 | 134.3 | 465.6 | C9 |
| ff_cold | 252.3 | 125.0 | 117.2 | 477.5 | C9 |
| ff_wcs | 172.2 | 50.5 | 31.6 | 564.2 | C9 |
| ss_bcs | 323.7 | 191.3 | 201.7 | 386.1 | C9 |
| ss_cold, Va 0.8 V, Vmax 1.32 V | 435.0 | | | 636.3 | C10 |
| ff_hot, Va 0.8 V, Vmax 1.32 V | 247.1 | | | 815.3 | C10 |
| sf_cold, Va 0.8 V, Vmax 1.32 V | 418.2 | | | 639.2 | C10 |
| fs_hot, Va 0.8 V, Vmax 1.32 V | 266.1 | | | 815.6 | C10 |
| ss_cold, Va = Vmax = 1.32 V | | | 201.7 | 440.9 | C11 |

| Command | What was run |
|---|---|
| C9 | `signoff sim crossings/lipdualsupplysram_crossings.toml snm wm --corner ss_hot,ff_cold,ff_wcs,ss_bcs --samples 30 -j 1 --out build/crossings/mm_cells` |
| C10 | `signoff sim crossings/lipdualsupplysram_crossings.toml snm wm --corner ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.8 --at vmax=1.32 --samples 30 -j 1 --out build/crossings/mm_vmax` |
| C11 | `signoff sim crossings/lipdualsupplysram_crossings.toml snm wm --corner ss_cold --at vdd=1.32 --at vmax=1.32 --samples 30 -j 1 --out build/crossings/mm_top` |

### Run time

`make crossings JOBS=2` took 1155 s of wall time and 2208 s of CPU time, nearly all of it in the 270 offset runs of about 8 s each. In that run its first command was still an earlier form without `--at`, and C1 to C3 were run by hand afterwards, in a few seconds each.

## Whole-macro benches

The read and powerup benches have not been run at the crossings. They will run on the final circuit with `make crossings-macro`, which runs the read bench at every condition of its rows at the four new corners (five runs a corner), the read bench with TM_NOASSIST at 0 and 1 at Va 0.8 V, Vmax 1.32 V and at Va = Vmax = 1.32 V, and the powerup bench at every crossing.

One read-bench run was timed at ss_hot, Va 0.8 V, Vmax 1.08 V, TM_NOASSIST at 0, alone on one core while other simulations shared the machine:

```
signoff sim crossings/lipdualsupplysram_crossings.toml read --corner ss_hot --at vdd=0.8 --at vmax=1.08 --at tm=0 -j 1 --out build/crossings/read_time
```

It took 267 s of CPU time (266.6 s user) and 267 s of wall time. At about 270 s a run, the 30 read runs of `make crossings-macro` take about 2.3 CPU-hours, to which the nine powerup runs add an amount that was not timed.

That run gave, at the conditions of the rows that it serves: no wrong bit, no changed Q and no back-to-back error, an access of 10.27 ns (access_0v8, at most 20 ns), a split of 774 mV at SAE, a written bitline of 1.57 mV, an assist rail 6.3 mV from its target and an interlock lead of 1.06 ns. Because `--at` puts every row of the bench at the same condition, signoff also printed access_1v08 and the TM_NOASSIST rows for this run, and those lines do not apply to it.

The written_bitline row was printed as not measured there. signoff takes a figure of 1.57 mV against a limit of 50 mV as one that may lack its unit's prefix, so at ss_hot that row would fail as a check that can't run, although the bitline is well inside its limit. Listing written_bl_mv in the read bench's `as_printed` would let signoff judge it. The read bench's entry is unchanged, so this stays open.
