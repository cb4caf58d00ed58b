Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
requirements and the plan. Each row below is a case that they worked through and
showed to fail, with the fix that the design now carries and the test or run that
covers it. Rows DR-11 to DR-13 come from a second reading of the plan. Rows DR-14 to
DR-17 come from a review of the first landed macro (commit 2925bf8), whose weak rows
were simulated again where they bind, and rows DR-18 to DR-22 from a review by reading
of the planned access and standby changes, with estimates by hand. Rows DR-23 to DR-27
come from a reading of the plan to draw the column slice against the landed circuit and
the sign-off command's help, and rows DR-28 and DR-29 from runs of the landed macro at
conditions that no row covered. Where a fix is not built yet, its row says so. Project rows
are rows of ``signoff/lipdualsupplysram.toml`` that the project adds to the
specification's own.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - Input latches transparent while CLK is low: a write of row i followed by a
       change of A and D at ss, -40 C, Va 0.8 V rewrites row i and can pulse the
       next word line.
     - high
     - Rising-edge master-slave input registers that hold for the whole cycle.
       The datasheet hold time is 1 ns.
     - Read bench, cycles 8 to 11: opposite writes to rows 6 and 7 with A and D
       changed at the hold time, both read back (project row
       ``write_back_to_back``). The March controller changes D on every access.
   * - DR-2
     - Vmax up with Va at 0 leaves every level shifter undefined; word lines can
       rise and a selector can short VMAX into the unpowered VA.
     - high
     - lds_vadet holds every selector on its Va side and every word line low
       through reset devices while Va is absent.
     - ``powerup`` row (shifters tilted to their unsafe state by ``.ic``, 10 us at
       Va = 0) and project row ``powerdown`` (Va ramps down first). Both print the
       Vmax current while Va is absent.
   * - DR-3
     - An interlock on the real rail never fires with TM_NOASSIST or at Va = Vmax.
     - high
     - A replica rail swings from VSS to Vmax on every access, from the same gate
       and the same selector driver as the real rails, and the word-line enable
       waits for its mid-swing trip.
     - Project rows ``noassist_read`` and ``noassist_rails`` (TM_NOASSIST at Va =
       Vmax = 1.08 V and at Va 0.9 V), ``interlock_lead`` (rail settled within 30 mV
       ahead of the word line's 10% rise) at every corner.
   * - DR-4
     - Hold leakage at ff, 105 C, 1.32 V above 3 nA a bit with the plan's
       typical-corner budget.
     - high
     - The cell was measured first (2.13 nA) and sized at the least-leaking NMOS
       width; the periphery uses long PMOS and stacked or gated off paths, and
       the selector drivers are shared by the 16 columns.
     - ``cellleak`` bench (``make corners``; no row uses it, so ``signoff run`` leaves
       it out); the ``leak`` bench prints cell-only and periphery figures beside
       ``per_bit_na`` in every sign-off run.
   * - DR-5
     - A whole-macro March run takes longer than the sign-off run limit.
     - high
     - Transient step 0.1 ns with a 0.2 ns maximum, trapezoidal integration with
       the KLU solver, only measured nodes saved; the bench sets its minutes from
       a timed run.
     - ``signoff sim`` of the March bench alone at ss_cold: 1515 s of CPU time at
       Va 0.8 V and 1991 s at Va 0.7 V, recorded in the README with the CI wall time
       (69 min, over the 45 min budget, listed as ``ci_time``).
   * - DR-6
     - SAE fired on every falling edge puts the latch offset or driven bitlines on
       Q after writes and idle cycles.
     - medium
     - SAE fires on registered read cycles alone; Q is an output latch that takes
       data only while SAE is high.
     - Project row ``read_hold``: a write and a CE-low cycle after a read, Q
       checked unchanged.
   * - DR-7
     - A rising-edge controller reaches the macro's pins inside its hold time in
       co-simulation.
     - medium
     - The controller launches on the falling clock, and the bridge delays are
       set explicitly.
     - ``march`` at every corner. The flow's clock-to-output delays and its hold
       rows come with the flow.
   * - DR-8
     - The 1.08 V access budget left out CLK fall to SAE.
     - medium
     - Access is the high time, CLK fall to SAE and SAE to Q; SAE is three gates
       after the clock pin.
     - ``access_1v08`` at every corner, with ``split_mv`` printed beside it.
   * - DR-9
     - A slow write driver leaves the written bitline at 0.3 V when the word line
       rises.
     - medium
     - Written bitline below 50 mV before the word line rises; the write drive
       starts with the access window.
     - Project row ``written_bitline`` at every corner, at 0.8 V and 1.08 V.
   * - DR-10
     - A read SNM budget of mean - 3 sigma 125 mV misses the 120 mV row with a
       30-sample estimate at about one corner in three.
     - medium
     - Cell budgets of 145 mV (read SNM) and 130 mV (write margin) for mean -
       3 sigma.
     - ``read_snm`` and ``write_margin`` at every corner; 300 samples at the worst
       corners in ``make margins``.
   * - DR-11
     - The sense latch nodes, left at 0 V by a read, join the next read's bitline
       at the rising clock and take 110 mV off its split.
     - high
     - SAE is a pulse that starts at the falling clock and ends in the low phase,
       so the nodes are restored through the isolation pair by the precharge.
     - Read bench, cycles 2 to 5: consecutive reads of opposite data from rows 14
       and 15 (project row ``read_errors``).
   * - DR-12
     - No bench shows that the assist reaches the cells or that TM_NOASSIST
       removes it; mismatch-free cells pass without it.
     - high
     - None needed in the circuit; the benches now check the rails.
     - ``read`` and ``march`` measure VMC (reads) and VWL (writes) as the word
       line crosses 10% and count a miss of 30 mV as an error; project rows
       ``assist_settled`` (Vmax 1.08 V and 1.32 V) and ``noassist_rails``.
   * - DR-13
     - The periphery's share of the hold leakage pays for about 10 um of off
       width at 25 nA/um.
     - high
     - Not fixed yet. Each block's leakage was measured alone at ff, 105 C,
       1.32 V (block leakage runs): control 396 nA, 17 word-line drivers about
       8 nA each, 3 selector drivers 36 nA each, 16 sense amplifiers 5.9 nA and
       16 precharge and write blocks 5.5 nA each, row decoder 67 nA; the
       blocks total 863 nA, and the whole macro's periphery leaks 923 nA (leak bench) against its 256 nA. Standby gating of the
       periphery is not built, and ``hold_leakage`` stands on the pending list.
     - ``leak`` bench figures ``periphery_na`` and ``per_bit_na``.
   * - DR-14
     - At Va = Vmax = 1.08 V the access takes 4.59 ns at ss_cold against 4 ns. The
       word line reaches 10% 2.72 ns after the clock, about 2 ns of which is spent in
       the interlock path (0.83 ns to the assist selects, 0.54 ns in the selector
       driver, 0.67 ns for the replica to reach mid-swing), and that delay is paid
       in full at Va = Vmax, where no rail moves. The high time cannot simply be
       cut, because the write's word line ends two stages after the falling clock.
       A 2.6 ns high time lost 32 bits at ss_cold.
     - high
     - Shorten the clock-to-word-line and falling-clock-to-SAE paths, and end the
       write's word line on its own completion rather than on the falling clock, so
       that the high time can be cut. The schematic target is 3.6 ns, to leave room
       for extraction. Built: the assist selects and the replica start from the clock
       pin with RD and WR decoded from the register masters, SAE is three gates from
       the falling clock, a write's word line ends when a replica cell on the dummy
       row has been written (latched done, backstop from the sense delay chain), and
       the high time at Va 1.08 V is 2.6 ns. The read bench gave 3.56 ns at ss_cold
       (``signoff sim`` of the read bench on the schematic).
     - ``access_1v08`` at every corner, with the access timeline at ss_cold in the
       closing note. Every timing row of the read bench must still be met:
       ``access_0v8``, ``sense_split``, project rows ``written_bitline``,
       ``assist_settled``, ``interlock_lead``, ``write_pulse_1v08`` and
       ``write_pulse_1v32``.
   * - DR-15
     - Reads at the top of the Va range. At Va = Vmax the assist adds nothing and
       the cell reads with its cell ratio of 1.25 alone. The snm bench at Va = Vmax
       = 1.32 V gave a mean - 3 sigma of 31.6 mV at ff_hot (30 samples, sigma
       15.4 mV, lowest sample 48.3 mV) and 51.8 mV at fs_hot, and 64.5 mV at fs_hot
       at 1.08 V (review runs on commit 2925bf8). No row held these figures, so
       narrower pull-downs for hold leakage could take them below zero unseen.
     - high
     - A project row on the read SNM at Va = Vmax. Built as two rows, one for each
       supply, because ``at`` takes every combination of its lists.
     - Project rows ``read_snm_top_1v08`` and ``read_snm_top_1v32``: the snm bench at Va = Vmax = 1.08 V and 1.32 V,
       every corner, 30 samples, mean - 3 sigma at least 30 mV, which keeps mean -
       4.5 sigma above zero for 256 cells.
   * - DR-16
     - The March bench's ``errors`` added bit errors and assist misses but ignored
       the controller's done, so a controller that never finished while it kept
       raising word lines reported 0 errors.
     - medium
     - A done that is not at a clean high level at the end of the run adds 2048 to
       ``errors``, one more than the controller's 11-bit error count can hold, so
       the total never reads as a pass or as a count of failing reads. Built.
     - Stand-in decks ``measure_march_no_done.sp`` (done held low, CE and the word
       lines running to the end) and ``measure_march_done_unknown.sp`` (done at the
       bridge's unknown level) in ``tests/measure``. The rows ``march_typ``,
       ``march`` and ``march_0v7`` judge the same figure.
   * - DR-17
     - CI took 69 min on eight cores, with eleven whole-macro March runs in two
       waves, five of them for the 0.7 V stretch row. The drawn slice will make
       each run slower, and on a machine with fewer cores CI would pass its
       120 min limit.
     - medium
     - The 0.7 V stretch row runs at ss_cold alone, where it fails, and the Va
       shmoo records the rest of the range, so that seven March runs make one
       wave. The row is changed in the locked limits. ``make shmoo`` is not built
       yet.
     - CI under 45 min (``ci_time`` on the pending list), with the CPU time of
       each bench and of the whole run under Run time in the README.
   * - DR-18
     - The planned standby gating leaves lds_ctrl ungated. At ff, 105 C, 1.32 V
       the cells take 543 nA of the 768 nA limit and lds_ctrl alone leaked 396 nA
       (block leakage runs), so even an otherwise leak-free periphery would give
       3.67 nA a bit. The main leakers are the SAE output PMOS (30 um at 0.25 um,
       off with the full supply across it), WDE and the other wide drivers whose
       outputs rest low, and 23 registers.
     - high
     - Bring lds_ctrl to about 120 nA before the rest: gate the drivers whose
       outputs rest low with a header and a small ungated keeper, or lengthen and
       stack their off devices, and stack the off paths of the registers. Not
       built. Three device-level attempts (write data gates on a write data supply,
       stacked registers, longer decoder pull-ups, a stacked shifter pull-down) gave
       5.08 to 5.46 nA a bit on a variant of the macro and broke the ss_cold supply-ramp
       runs, so none was kept. Standby gating, built on a second variant (a header
       switching Va off the control block, the predecoders and the row selects, a
       switched ground for the Vmax logic, outputs tied low, write data gates held
       low, VWL kept on Va), gave 3.64 to 4.04 nA a bit; its wake, supply-ramp and
       leak runs stopped with a time step too small, so it was not kept either
       (``hold_leakage`` and ``standby_gating`` on the pending list).
     - The leak bench, and the per-block leakage bench (``make leak-blocks``),
       which gives this design 1010 nA of periphery leakage, 521 nA of it in the
       control block (figures in the README).
   * - DR-19
     - A floated VWL has no defined level. With both switches off it settles
       where the Vmax switch's off-current meets the drivers' NMOS leakage, about
       0.25 V at fs and 1.15 V at sf (Va 0.8 V, Vmax 1.32 V, estimate by hand). A
       first read with TM_NOASSIST at sf then opens the row 0.3 V above the cell
       supply at a cell ratio of 1.25 and can overwrite the cells it reads. A first
       write at fs must lift VWL twice as far, and a self-timed pulse ends before
       it gets there. The replica always starts from VSS, so it cannot see where
       VWL starts. Floating VWL saves only about 35 nA.
     - high
     - Keep the VA switch of the VWL selector on in standby. If VWL must float,
       leave standby from the CE master ahead of the edge, with a stated wake setup
       time, and hold the word-line enable until VWL itself is at its level. Met
       while no gating exists: VWL stays on Va in standby through the VA switch of
       its selector.
     - Project row ``standby_wake`` with VWL preset by ``.ic`` to VSS and to Vmax,
       TM_NOASSIST at 0 and 1, printing ``vwl_gap_mv``, ``noassist_gap_mv`` and the
       read-back of the whole row. The row is built on the wake bench (a word
       written, standby entered by a rising clock with CE low, the word read, another
       written and read, at every corner, Va 0.8 V and 1.08 V, TM_NOASSIST 0 and 1),
       which prints VWL's standby level and the first accesses' gaps; with no node
       floating, it has no presets of floated nodes.
   * - DR-20
     - A write end timed from the write-bitline replica races the interlock. The
       replica is on Va and most of the word line's path on Vmax, so a replica
       sized for 0.5 ns at ss_cold, Va 0.8 V, Vmax 1.32 V cuts the pulse short or
       removes it at Va = Vmax = 1.08 V and leaves cells half-written. A done taken
       from the dummy word line without a latch reopens the row when that line
       falls.
     - high
     - Time the write end from the rise of the dummy word line, with the dummy row
       on VWL carrying a replica cell. Latch the done until the access window
       closes, and keep a backstop that ends the word line before the next access.
       Built, except that the dummy row runs from Va: fed from VWL, with the replica
       cell on it, the power-up run stopped with a time step too small at ss_cold and
       sf_cold. Those stops belong to the diverged-step class of the design failures,
       which a 1 ns largest step now avoids in the supply-ramp benches, and the move
       has not been tried again. The replica therefore flips later than a boosted cell
       below the top of the Va range (``write_end_vwl`` on the pending list).
     - Read bench figure ``write_pulse_ns``: the shorter of the two writes' times
       of the far row's word line above 90% of its target. Project rows
       ``write_pulse_1v08`` (Va = Vmax = 1.08 V) and ``write_pulse_1v32`` (Va 0.8 V,
       Vmax 1.32 V) at every corner, with a minimum derived from the flip bench,
       which writes ``lds_bitcell`` both ways with its word line at 90% of Vmax and
       the bitline at 0. Its slowest sample needs 0.081 ns to stay written (30
       samples at ss_cold, Va = Vmax = 1.08 V, ``signoff sim``). Stand-in decks
       ``measure_read_pulse_*.sp`` in ``tests/measure``.
   * - DR-21
     - Column footers slow the write and the sense path. A 1 um footer under the
       write stack makes the pull-down about 1.5 times slower at ss_cold, 0.8 V,
       while the write-bitline replica on true VSS still releases the row on time,
       so the written bitline is high as the word line rises (the mechanism of
       DR-9). The sense latch's tail is already two off devices in series (about
       15 nA in all), so a footer there saves little and slows the access. The
       write driver leaks about 60 nA in all through the WDE device on the side
       whose data device is on.
     - medium
     - Leave the sense latch off the footer. Force both data gates of the write
       driver low in standby rather than footing it, or give the replica the same
       footer. No footer is built, so neither case arises.
     - Project row ``written_bitline`` at ss_cold and sf_cold, 0.8 V and 1.08 V,
       taken on the first write after standby, and ``access_1v08`` with the gating
       in place. The read bench has no standby ahead of its first write yet, so
       ``written_bitline`` covers writes from the active state only. The wake bench
       prints the written bitline of the first write after standby.
   * - DR-22
     - A 1 us standby cannot reach the gated state. VWL (about 450 fF) and the
       footer nodes (100 to 150 fF) move about 0.1 V in 1 us at ff_hot and well
       under 1 mV at the cold corners, which need milliseconds. A wake row that
       starts after 1 us would pass while a part woken after 10 ms fails.
     - medium
     - Start the wake from the standby state at both ends of its range: ``.ic``
       presets of every floated node, with the transient used only to enter
       standby. Not needed while no node floats in standby; it comes with the
       standby gating.
     - Project row ``standby_wake`` at every corner, printing VWL's standby level
       and the first access's gaps and written bitline.
   * - DR-23
     - A configuration of kind analog that gives lds_column only its own file as the
       schematic cannot run LVS, extraction or its bench, because that file includes none
       of its four leaves; listing the leaves instead asks a layout of each.
     - high
     - ``signoff/lds_column.toml`` names lds_column in one cell whose schematic is the
       list of its own file and its four leaves' files, lists no leaf, and carries the
       five corners itself.
     - ``signoff run signoff/lds_column.toml``: DRC, LVS, extraction and
       ``column_split`` at every corner.
   * - DR-24
     - Once the column takes its layout, its nets are flat and renamed (x1/n becomes
       x1_n), and signoff renames probes only below an instance that the deck itself
       holds, so the cell presets and the leak bench's probes would name missing nodes
       and void every whole-macro run.
     - high
     - ``scripts/preset.tcl`` writes the extracted names (xmac.xcol0.xc0_q) by default
       and the dotted ones with ``-schematic``; the leak bench probes the extracted names.
       The pending list keeps a row that starts with 'tool:' for the nested probes.
     - Logs of the first read and March runs on the extracted slice, free of "IC on
       non-existent node"; every read and March row with a figure.
   * - DR-25
     - All 16 columns take the extraction, because signoff swaps a subcircuit by name,
       and an lds_wires trimmed per column would also strip the VWL trunk.
     - high
     - Every column is the extracted slice. lds_wires keeps only the word line from its
       driver to the first column and a sixteenth of the VWL trunk.
     - The extracted-against-schematic table in the README with the wiring capacitance
       of BL, BLB, VMC and a word line.
   * - DR-26
     - A slip in a column leaf's SPICE moves no simulated figure once the column is
       simulated from its layout, and a layout fault aimed at a whole-macro row either
       keeps the old layout or breaks LVS.
     - high
     - The layout fault sits in ``signoff/lds_column.toml`` with ``build = "make
       layout"`` and is caught by LVS. The circuit fault is in lds_bitcell, which the
       cell benches still simulate from its schematic.
     - Both faults in CI: ``equaliser_via_missing`` (LVS) and ``bitcell_widths_swapped``
       (``read_snm_top_1v32``).
   * - DR-27
     - The extracted slice adds devices to every whole-macro run, and CI already took
       52 to 62 minutes.
     - medium
     - ci_time stays on the pending list with the CPU time of each bench; CI stays under
       75 minutes. The March run at ss_cold, Va 0.7 V was timed on the extracted slice
       before the rest of the work.
     - The README's run-time table from the CI run with the slice drawn.
   * - DR-28
     - The 6 ns clock reaches down to Va 1.0 V, where no row read; at ss_cold, Va 1.0 V
       the sense pulse ended at the next rising clock.
     - medium
     - The read bench also runs at Va 1.0 V, Vmax 1.08 V. A sense pulse of six delay-chain
       stages instead of eight was tried and dropped, because on the extracted column it left
       Q short of its rail at Va 0.8 V.
     - Project rows ``read_errors_1v0`` and ``access_1v0`` at every corner.
   * - DR-29
     - Q was held between reads only by a long, weak keeper, so the end of the sense pulse
       left a held 1 above Va and a held 0 below ground at the next rising clock.
     - low
     - A clocked keeper strong enough to restore Q within the low phase (1.0/0.2 um
       pull-up pair, 0.6 um pull-down stack) and a compact sense amplifier layout. Not
       enough at fs_hot, Va 1.0 V (37.0 mV), where the sense pulse still ends just before
       the next rising clock; the row is on the pending list with its attempts.
     - Project row ``q_hold_rail``: Q's distance from its rail 0.1 ns before each rising
       clock, at most 20 mV, at every corner.


Changes to the plan
-------------------

The first simulations changed the plan in the ways below. These changes have not yet
had a review of their own by reviewers outside the design.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Test or run
   * - One selector driver (level shifter, non-overlap gates, buffers) is shared by the
       switch pairs of the 16 columns; each column keeps its own pair (lds_railsw).
     - Sixteen drivers leaked about 4 nA each at ff, 105 C and added 16 x 18 devices to
       every whole-macro run.
     - ``read`` (``assist_settled``, ``interlock_lead``), ``march``.
   * - The word-line enable acts at the word-line driver, a NOR on VWL of the row select
       and a Vmax-domain enable; rows are selected by the access phase ahead of it.
     - Through the decoder and the level shifter, CLK to word line was 22 stages, and at
       ss, -40 C, Va 1.08 V the word line rose after the falling clock.
     - ``access_1v08``, ``read_errors``.
   * - RD and WR are decoded from the register masters ahead of their own slave latches;
       the access phase takes the master of CE.
     - Decoded from the slaves, the first read after a write started its selector three
       stages after the replica.
     - ``interlock_lead``.
   * - On a write no row is selected until a replica bitline, precharged with the columns
       and pulled down by a copy of their write stack, is below half of Va.
     - With Vmax 1.32 V the word line rose before the written bitline was low.
     - ``written_bitline`` at Vmax 1.08 V and 1.32 V.
   * - The sense enable is a NAND of the first clock inverter and the read (combined with
       the end of the pulse ahead of the edge) driving a 30/8 um output stage, and the
       access window is held while SAE is on its way to the columns.
     - The sense amplifiers load SAE with 240 fF; with a weaker driver precharge could start
       while the isolation pairs were still open.
     - ``read_errors``, ``sense_split``.
   * - The bench period at Va 0.8 V is 14 ns (7 ns high), and the high time at Va 1.08 V
       is 2.6 ns, set once in benches/clock.inc.
     - At ss, -40 C, Va 0.8 V the 5 ns low phase did not hold the word-line fall, precharge
       and the rail's return; at Va 1.08 V the word line rises 2.07 ns after the clock.
     - ``read``, ``march``.
   * - The assist selects and the replica rail are set by the clock pin itself, with RD and
       WR decoded from the register masters, and held by the window with the slaves.
     - The interlock path took 2 ns of the 2.72 ns from clock to word line at ss, -40 C,
       Va = Vmax = 1.08 V (DR-14); four gates fewer bring the word line to 2.07 ns.
     - ``access_1v08``, ``interlock_lead``, ``assist_settled``.
   * - A write's word line is held past the falling clock and ends when a replica cell on
       the dummy row, written through the write-bitline replica, has flipped; the done is
       latched until the window shuts, and the sense delay chain ends the word line as a
       backstop. The dummy row runs from Va.
     - The write must not set the high time (DR-14, DR-20). Fed from VWL, the dummy row
       with its replica cell stopped the power-up run at the cold corners.
     - ``write_pulse_1v08``, ``write_pulse_1v32``, ``march``.
   * - The row enable comes from the window, two gates after the access phase, and takes
       WR from its master.
     - With the faster word-line enable a row enabled ahead of the address slaves selected
       the last row for a moment at ss, -40 C, Va 0.8 V, and a slave WR started the first
       write's row select 5.5 ns after the clock.
     - ``read_errors``, ``written_bitline``, ``march``.
