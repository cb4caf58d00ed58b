# Hold leakage

The leak bench enters standby as a user does, with one rising clock while CE is low, and averages both supplies over 40 us to 50 us at ff_hot, Va = Vmax = 1.32 V. The cells take 2.12 nA a bit, 543 nA in all, which leaves 225 nA for the periphery. The table gives each block's share from the per-block leakage bench, which repeats the leak bench with every block on its own supplies. `make leak-blocks` writes that split netlist from the design's cells (scripts/leakblocks.tcl) and runs the bench at ff_hot in about 150 s. Its total for the design at commit 3ecc9e4 is 1554.9 nA, or 6.07 nA a bit, as the leak bench gives. The two other columns come from runs of the same bench on two variants that were not kept. The first variant has three device-level changes (write data gates on a write data supply, stacked register pull-downs with 0.25 um pull-ups, 0.25 um decoder pull-ups and a stacked shifter pull-down). The second has standby gating: a 160 um header switches Va off the control block, the predecoders and the row selects, a switched ground serves the Vmax logic, every control output is tied low, the write drivers' data gates are held low, and VWL stays on Va. Both variants broke supply-ramp or wake runs with a time step too small, so neither is in the design.

| Block | Design at 3ecc9e4 (nA) | Device-level variant (nA) | Gated variant (nA) |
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

In the gated variant the control row includes the switched predecoders and row selects, and the row decoder row holds only the row gates. Even the gated variant misses the 3 nA by about 175 nA, which is spread over the sense and output stages, the Vmax logic of the selectors and the word-line enable (PMOS that are off with Vmax across them), the word-line drivers' enable stacks and the precharge and write drivers. hold_leakage stays on the pending list with its attempts.

These figures are from the schematic column. On the extracted column the leak bench gives 6.10 nA a bit at ff_hot (`signoff sim` of the leak bench), and the per-block split has not been run on the extraction.
