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

"Row's" means the conditions of each row of the bench: Va 0.8 V, Vmax 1.08 V for the read SNM, write margin and offset, and Va = Vmax = 1.08 V and 1.32 V for the read SNM at the top of the range. For the read bench they are the conditions that each row names in the configuration, and the powerup row takes the corner's own supplies.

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

Each figure below is from one run on the schematic, made by the command in the last column (listed under the table). The snm and wm figures are without mismatch and are held directly to the row's limit, so a pass shows that the nominal cell keeps its margin there. The sampled rows at the locked corners give the spread to set against it: a sigma of 12 to 15 mV for the read SNM and 20 mV for the write margin (Cell and sense margins, Choice of corners). The offset figure is the sigma of 30 samples, held to the sense_offset row. The read and powerup figures are without mismatch. The read bench stands for the control block, row decoder, word-line drivers, supply selectors, precharge and write drivers, listed as periphery. Where a row has several conditions, its line gives the worst of them and where it fell.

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
| periphery | read | ss_hot, Va 0.8 V and 1.08 V, Vmax 1.08 V | 0 wrong bits, 0 changed Q, 0 back-to-back errors (read_errors, read_hold, write_back_to_back, at most 0 each) | pass | C12 |
| periphery | read | ss_hot, Va 0.8 V and 1.08 V, Vmax 1.08 V | 3.16 mV at Va 1.08 V (written_bitline, at most 50 mV) | pass | C12 |
| periphery | read | ss_hot, Va 0.8 V, Vmax 1.08 V | 9.46 ns (access_0v8, at most 20 ns), split 786.1 mV (sense_split, at least 20 mV) | pass | C12 |
| periphery | read | ss_hot, Va = Vmax = 1.08 V | 3.63 ns (access_1v08, at most 4 ns), write pulse 1.52 ns (write_pulse_1v08, at least 0.5 ns) | pass | C12 |
| periphery | read | ss_hot, Va 0.8 V, Vmax 1.08 V and 1.32 V | 2.55 mV at Vmax 1.32 V (assist_settled, at most 30 mV), lead 1.49 ns at Vmax 1.08 V (interlock_lead, at least 0 ns) | pass | C12 |
| periphery | read | ss_hot, Va 0.8 V, Vmax 1.32 V | 2.65 ns (write_pulse_1v32, at least 0.5 ns) | pass | C12 |
| periphery | read | ss_hot, TM_NOASSIST, Va 0.9 V and 1.08 V, Vmax 1.08 V | 0 wrong bits (noassist_read, at most 0), rails 12.35 mV from Va at Va 1.08 V (noassist_rails, at most 30 mV) | pass | C12 |
| periphery | read | ff_cold, Va 0.8 V and 1.08 V, Vmax 1.08 V | 0 wrong bits, 0 changed Q, 0 back-to-back errors | pass | C12 |
| periphery | read | ff_cold, Va 0.8 V and 1.08 V, Vmax 1.08 V | 5.38 mV at Va 1.08 V (written_bitline) | pass | C12 |
| periphery | read | ff_cold, Va 0.8 V, Vmax 1.08 V | 8.59 ns (access_0v8), split 799.5 mV (sense_split) | pass | C12 |
| periphery | read | ff_cold, Va = Vmax = 1.08 V | 3.28 ns (access_1v08), write pulse 0.77 ns (write_pulse_1v08) | pass | C12 |
| periphery | read | ff_cold, Va 0.8 V, Vmax 1.08 V and 1.32 V | 4.01 mV at Vmax 1.32 V (assist_settled), lead 0.88 ns at Vmax 1.08 V (interlock_lead) | pass | C12 |
| periphery | read | ff_cold, Va 0.8 V, Vmax 1.32 V | 1.20 ns (write_pulse_1v32) | pass | C12 |
| periphery | read | ff_cold, TM_NOASSIST, Va 0.9 V and 1.08 V, Vmax 1.08 V | 0 wrong bits (noassist_read), rails 16.34 mV from Va at Va 1.08 V (noassist_rails) | pass | C12 |
| periphery | read | ff_wcs, Va 0.8 V and 1.08 V, Vmax 1.08 V | 0 wrong bits, 0 changed Q, 0 back-to-back errors | pass | C12 |
| periphery | read | ff_wcs, Va 0.8 V and 1.08 V, Vmax 1.08 V | 8.58 mV at Va 1.08 V (written_bitline) | pass | C12 |
| periphery | read | ff_wcs, Va 0.8 V, Vmax 1.08 V | 8.41 ns (access_0v8), split 808.5 mV (sense_split) | pass | C12 |
| periphery | read | ff_wcs, Va = Vmax = 1.08 V | 3.33 ns (access_1v08), write pulse 0.83 ns (write_pulse_1v08) | pass | C12 |
| periphery | read | ff_wcs, Va 0.8 V, Vmax 1.08 V and 1.32 V | 4.22 mV at Vmax 1.32 V (assist_settled), lead 0.70 ns at Vmax 1.08 V (interlock_lead) | pass | C12 |
| periphery | read | ff_wcs, Va 0.8 V, Vmax 1.32 V | 1.22 ns (write_pulse_1v32) | pass | C12 |
| periphery | read | ff_wcs, TM_NOASSIST, Va 0.9 V and 1.08 V, Vmax 1.08 V | 0 wrong bits (noassist_read), rails 15.53 mV from Va at Va 1.08 V (noassist_rails) | pass | C12 |
| periphery | read | ss_bcs, Va 0.8 V and 1.08 V, Vmax 1.08 V | 0 wrong bits, 0 changed Q, 0 back-to-back errors | pass | C12 |
| periphery | read | ss_bcs, Va 0.8 V and 1.08 V, Vmax 1.08 V | 1.10 mV at Va 1.08 V (written_bitline) | pass | C12 |
| periphery | read | ss_bcs, Va 0.8 V, Vmax 1.08 V | 10.13 ns (access_0v8), split 797.4 mV (sense_split) | pass | C12 |
| periphery | read | ss_bcs, Va = Vmax = 1.08 V | 3.56 ns (access_1v08), write pulse 1.39 ns (write_pulse_1v08) | pass | C12 |
| periphery | read | ss_bcs, Va 0.8 V, Vmax 1.08 V and 1.32 V | 3.37 mV at Vmax 1.08 V (assist_settled), lead 2.30 ns at Vmax 1.08 V (interlock_lead) | pass | C12 |
| periphery | read | ss_bcs, Va 0.8 V, Vmax 1.32 V | 2.76 ns (write_pulse_1v32) | pass | C12 |
| periphery | read | ss_bcs, TM_NOASSIST, Va 0.9 V and 1.08 V, Vmax 1.08 V | 0 wrong bits (noassist_read), rails 15.35 mV from Va at Va 1.08 V (noassist_rails) | pass | C12 |
| periphery | read | ss_cold, Va 0.8 V, Vmax 1.32 V | 0 wrong bits, 0 changed Q, 0 back-to-back errors, written bitline 0.75 mV | pass | C13 |
| periphery | read | ss_cold, Va 0.8 V, Vmax 1.32 V | 10.11 ns (access_0v8), split 799.4 mV (sense_split) | pass | C13 |
| periphery | read | ss_cold, Va 0.8 V, Vmax 1.32 V | 3.37 mV (assist_settled), lead 2.59 ns (interlock_lead), write pulse 2.83 ns (write_pulse_1v32) | pass | C13 |
| periphery | read | ss_cold, TM_NOASSIST, Va 0.8 V, Vmax 1.32 V | 0 wrong bits (noassist_read), rails 3.92 mV from Va (noassist_rails) | pass | C13 |
| periphery | read | ff_hot, Va 0.8 V, Vmax 1.32 V | 0 wrong bits, 0 changed Q, 0 back-to-back errors, written bitline 5.65 mV | pass | C13 |
| periphery | read | ff_hot, Va 0.8 V, Vmax 1.32 V | 8.41 ns (access_0v8), split 808.7 mV (sense_split) | pass | C13 |
| periphery | read | ff_hot, Va 0.8 V, Vmax 1.32 V | 4.22 mV (assist_settled), lead 0.72 ns (interlock_lead), write pulse 1.23 ns (write_pulse_1v32) | pass | C13 |
| periphery | read | ff_hot, TM_NOASSIST, Va 0.8 V, Vmax 1.32 V | 0 wrong bits (noassist_read), rails 2.63 mV from Va (noassist_rails) | pass | C13 |
| periphery | read | sf_cold, Va 0.8 V, Vmax 1.32 V | 0 wrong bits, 0 changed Q, 0 back-to-back errors, written bitline 1.07 mV | pass | C13 |
| periphery | read | sf_cold, Va 0.8 V, Vmax 1.32 V | 9.17 ns (access_0v8), split 795.1 mV (sense_split) | pass | C13 |
| periphery | read | sf_cold, Va 0.8 V, Vmax 1.32 V | 2.86 mV (assist_settled), lead 1.51 ns (interlock_lead), write pulse 1.86 ns (write_pulse_1v32) | pass | C13 |
| periphery | read | sf_cold, TM_NOASSIST, Va 0.8 V, Vmax 1.32 V | 0 wrong bits (noassist_read), rails 2.79 mV from Va (noassist_rails) | pass | C13 |
| periphery | read | fs_hot, Va 0.8 V, Vmax 1.32 V | 0 wrong bits, 0 changed Q, 0 back-to-back errors, written bitline 4.10 mV | pass | C13 |
| periphery | read | fs_hot, Va 0.8 V, Vmax 1.32 V | 8.95 ns (access_0v8), split 792.4 mV (sense_split) | pass | C13 |
| periphery | read | fs_hot, Va 0.8 V, Vmax 1.32 V | 4.22 mV (assist_settled), lead 1.06 ns (interlock_lead), write pulse 1.83 ns (write_pulse_1v32) | pass | C13 |
| periphery | read | fs_hot, TM_NOASSIST, Va 0.8 V, Vmax 1.32 V | 0 wrong bits (noassist_read), rails 2.32 mV from Va (noassist_rails) | pass | C13 |
| periphery | read | ss_cold, Va = Vmax = 1.32 V | 0 wrong bits, 0 changed Q, 0 back-to-back errors, written bitline 3.59 mV | pass | C14 |
| periphery | read | ss_cold, Va = Vmax = 1.32 V | 3.18 ns (access_1v08), write pulse 0.74 ns (write_pulse_1v08) | pass | C14 |
| periphery | read | ss_cold, TM_NOASSIST, Va = Vmax = 1.32 V | 0 wrong bits (noassist_read), rails 16.79 mV from Va (noassist_rails) | pass | C14 |
| Va-present detector | powerup | ss_hot, Va 0.8 V, Vmax 1.08 V | 54.9 mV (powerup, at most 100 mV) | pass | C15 |
| Va-present detector | powerup | ff_cold, Va = Vmax = 1.32 V | 64.2 mV (powerup); with the 1 ns step of C12 the run stopped with a time step too small at 3.50 us | pass | C15 |
| Va-present detector | powerup | ff_wcs, Va = Vmax = 1.32 V | 18.8 mV (powerup) | pass | C15 |
| Va-present detector | powerup | ss_bcs, Va 0.8 V, Vmax 1.08 V | 90.9 mV (powerup); with the 1 ns step of C12 the run stopped at 3.99 us | pass | C15 |
| Va-present detector | powerup | ss_cold, Va 0.8 V, Vmax 1.32 V | 91.7 mV (powerup); with the 1 ns step of C13 the run stopped at 4.94 us | pass | C16 |
| Va-present detector | powerup | ff_hot, Va 0.8 V, Vmax 1.32 V | 19.1 mV (powerup) | pass | C16 |
| Va-present detector | powerup | sf_cold, Va 0.8 V, Vmax 1.32 V | 81.9 mV (powerup) | pass | C16 |
| Va-present detector | powerup | fs_hot, Va 0.8 V, Vmax 1.32 V | 25.7 mV (powerup) | pass | C16 |
| Va-present detector | powerup | ss_cold, Va = Vmax = 1.32 V | 91.7 mV (powerup) | pass | C17 |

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
| C12 | `signoff sim crossings/lipdualsupplysram_crossings.toml read powerup --corner ss_hot,ff_cold,ff_wcs,ss_bcs -j 4 --out build/crossings/macro` |
| C13 | `signoff sim crossings/lipdualsupplysram_crossings.toml read powerup --corner ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.8 --at vmax=1.32 -j 4 --out build/crossings/macro_vmax` |
| C14 | `signoff sim crossings/lipdualsupplysram_crossings.toml read powerup --corner ss_cold --at vdd=1.32 --at vmax=1.32 -j 4 --out build/crossings/macro_top` |
| C15 | `signoff sim crossings/lipdualsupplysram_crossings.toml powerup --corner ss_hot,ff_cold,ff_wcs,ss_bcs -j 2 --out build/crossings/pu_macro` |
| C16 | `signoff sim crossings/lipdualsupplysram_crossings.toml powerup --corner ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.8 --at vmax=1.32 -j 4 --out build/crossings/pu_macro_vmax` |
| C17 | `signoff sim crossings/lipdualsupplysram_crossings.toml powerup --corner ss_cold --at vdd=1.32 --at vmax=1.32 -j 1 --out build/crossings/pu_macro_top` |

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

`make crossings-macro JOBS=4` ran C12 to C14 in 3268 s of wall time. scripts/cputime.tcl on the three run folders (build/crossings/macro*/spec) gives 11,355 s of analysis time: 8212 s for the 30 read runs (longest 531 s, at ss_cold, Va = Vmax = 1.32 V) and 3143 s for the nine powerup runs (longest 704 s, at the same condition). The stopped runs count up to their stop.

### Whole-macro benches

Every row of the read bench is met at every crossing, with TM_NOASSIST at 0 and at 1. The figures closest to their limits are the write pulse at Va = Vmax (0.74 ns at ss_cold, Va = Vmax = 1.32 V, and 0.77 ns at ff_cold, Va = Vmax = 1.08 V, against 0.5 ns), the access at Va = Vmax = 1.08 V (3.63 ns at ss_hot against 4 ns) and the rails with TM_NOASSIST (16.79 mV at ss_cold, Va = Vmax = 1.32 V, against 30 mV). The interlock lead is 0.70 ns or more (ff_wcs).

With its former 1 ns largest step the power-up run stopped with a time step too small at three crossings, and so gave no figure:

- ff_cold, Va = Vmax = 1.32 V: 3.50 us into the run, with Va at about 0.66 V on its ramp
- ss_bcs, Va 0.8 V, Vmax 1.08 V: 3.99 us, at the end of the Va ramp
- ss_cold, Va 0.8 V, Vmax 1.32 V: 4.94 us, 0.94 us after Va reached 0.8 V

Each run reported a step of 1.25e-21 s at the clock pin (clk), as the diverged-step stops in the design failures did. With the step halved to 0.5 ns, the bench's present setting, C15 to C17 ran the power-up bench again at all nine crossings, and every run went through with the powerup row met. The highest word line is 91.7 mV at ss_cold with Vmax 1.32 V, against 100 mV, and it falls within the first 0.5 us as Vmax rises, so Va does not move it. C15 to C17 took 4,790 s of analysis time in all (longest run 600 s, at ss_hot). The circuit is the one of C12 to C14, so their read figures stand.

At the supply crossings the read bench runs at one condition, and the table holds the rows that the crossing moves: the rows at Va 0.8 V, Vmax 1.08 V taken to Vmax 1.32 V, and the rows at Va = Vmax = 1.08 V taken to 1.32 V. The TM_NOASSIST rows start at Va 0.9 V, so their lines at Va 0.8 V, Vmax 1.32 V lie below the rows' own range. signoff judged every row at the run's condition and printed access_1v08 as missed for C13 (10.11 ns against 4 ns at Va 0.8 V). That line does not apply, because the row is at Va = Vmax = 1.08 V. The written bitline is judged as printed, so it has a figure in every run, down to 0.53 mV.
