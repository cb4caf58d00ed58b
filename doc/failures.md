# Design failures

Each entry gives what failed, its cause and its fix, in the order met. Figures name the run that showed them.

## Input hold at the read bench
The read bench changed A and D 0.5 ns after the rising clock, and at tt, Va 0.8 V the address register captured the new address, so every access went to the wrong row (hand run of the read deck, tt, Va 0.8 V, Vmax 1.08 V). The clock reaches the register gates through the bench buffer and two inverters, about 0.55 ns, so a change at 0.5 ns raced the closing master. The datasheet hold time is now 1 ns and the read bench changes its inputs at that time. The March controller launches on the falling clock and has half a period of hold.

## Interlock ahead of the rail
In the first control block the replica rail was started from the access phase, two stages ahead of the read and write selects, and on the first read after a write the selects waited a further three stages for the decode of the slave registers. The replica tripped 0.6 ns before the column rail had started to move (hand run, tt, Va 0.8 V, Vmax 1.08 V). The replica is now started from a copy of the select gate, and RD and WR are decoded from the register masters ahead of their own slave latches, so that they are ready with the access phase.

## Word line after the falling clock at Va 1.08 V
With the word-line enable taken through the row decoder and the word-line level shifter, CLK to word line was 22 gate stages, and at ss, -40 C, Va = Vmax = 1.08 V the word line rose after the 2.5 ns high time (hand run, 3.3 ns). The enable now acts at the word-line driver itself, as a NOR on VWL of the row select and a Vmax-domain enable, and the rows are selected by the access phase ahead of it. The access phase takes the master of the CE register, which removes the clock-to-output delay of the slave.

## Level shifters that did not flip at Va 0.8 V, Vmax 1.32 V
At ss, -40 C, Va 0.8 V, Vmax 1.32 V the supply selectors' level shifters (0.45 um pull-downs against 0.15/0.25 um loads) never flipped, so neither rail moved and no word line rose (hand run). A 1 um pull-down against a 0.3 um load was still too close to flip. The loads are now a cross-coupled PMOS in series with a PMOS on the arm's own input, which is only slightly on while its pull-down fights it.

## Word-line supply dragged down by the deselected rows
With the enable PMOS on VWL and the select PMOS at the word line, the enable turned on sixteen floating internal nodes at once and VWL fell from 1.08 V to 0.79 V before the word line rose (hand run, ss, -40 C, Va 1.08 V). The select PMOS now sits on VWL, so a deselected row connects nothing to it.

## Bitcell leakage above its share
The bitcell alone leaks 2.13 nA at ff, 105 C, 1.32 V (cellleak bench), against a share of 1.5 nA that the first leakage budget gave it. Its floor is the two NMOS that are always off (0.87 nA each at their least-leaking width of 0.20 um); longer NMOS leak more in this kit. The periphery's budget is therefore about 0.9 nA a bit.

## Largest-square search on near-coincident curves
In a conventional read at 1.32 V the two transfer curves crossed five times and the first square search stopped with an error. It now takes the lobes next to the two outer stable points, and a test case with five crossings covers it.

## March data constant within an element
With solid data backgrounds and the complement of the expected word on reads, D stayed constant through each March element, so the hold of the input registers was never exercised. Words now hold alternating column stripes (5555 and aaaa by address), and reads drive all zeros or all ones, so D changes on every access and every read senses both data.

## Error counts from a vector that was not zero
The first read bench reported 6 read errors, 9 hold errors and 13 back-to-back errors at tt, although every Q bit was right (hand run with Q written out). Its counters were made with `vector(8)`, which in ngspice holds 0 to 7, not zeros. They now start from `0*vector(8)`.

## Sense amplifier starved by its enable driver
SAE loads each sense amplifier with about 15 fF, 240 fF for the row. With the first driver (4.8/2.4 um) SAE took 2 ns to rise at ss, -40 C, Va 0.8 V, and Q stuck at 0.48 V (sense amplifier timing deck). Precharge could also start while the isolation pair was still open and took the split away. SAE now has a three-stage driver ending in 30/8 um, and the access window is held while SAE is on its way from its first stage to the columns.

## Access window re-opened at the end of SAE
The first hold for SAE took the window open whenever RD was set and SAE was low, so when the SAE pulse ended the window opened again in the low phase, and precharge, RDA and the replica started a second access before the next clock (hand run, ss, -40 C, Va 0.8 V). The hold now applies only while the first stage of SAE is high and the driven SAE is still low.

## Word-line supply decoupling that leaked
VWL was first decoupled with an NMOS gate of 1 um2 in every word-line driver. At ff, 105 C, 1.32 V each gate leaked 5.5 nA, 88 nA for the sixteen (block leakage run). MIM capacitors of 3 x 3 um carry the decoupling now.

## Written bitline high when the word line rose
At tt and ss, -40 C with Vmax 1.32 V the word line rose while the written bitline was still at 0.33 V and 0.64 V (read bench, written_bl_mv), because the Vmax-domain path to the word line speeds up with Vmax and the Va-domain write drive does not. A replica bitline, precharged with the columns and pulled down by a copy of their write stack, now gates the row enable on a write. In its first form it held back the replica rail instead, which put the two delays in series: at Va = Vmax = 1.08 V and at ss, -40 C, Va 0.8 V no word line rose within the high time and the write was lost (hand runs of the read deck). The access window's gate (a NAND3 of 0.3 um PMOS) and the write-enable gate were also too weak for their loads at ss, -40 C, 0.8 V, and now have four times the width.

## Va-present detector outside its window
The first detector (a ratioed inverter on Vmax, pull-down four times the pull-up) released at 0.24 V to 0.47 V over the corners, and the logic, released at 0.4 V, left the power-up run with a time step too small. The detector is now a balanced inverter, whose trip follows about 0.42 Vmax: it releases at 0.40 V to 0.60 V and asserts at 0.37 V to 0.56 V over the five corners and Vmax of 1.08 V and 1.32 V (DC sweep of lds_vadet alone). The plan's window (assert below 0.45 V, release above 0.6 V) is not met at the fast-NMOS corners, where it asserts between 0.37 V and 0.45 V.

## Read measurement faults found by its tests
Two faults in the read bench's measurements were found by the stand-in decks of tests/measure. The search for SAE had no end, so a cycle in which SAE never rose took the split of the next cycle's SAE. The interlock lead took the rail's first entry into its 30 mV band after the clock rather than the last before the word line, which overstated the lead of a ringing rail and failed a rail that was already settled. Both are fixed and their cases pass.

## Whole-macro March run stopped by the simulator
The March bench stopped with "time step too small, cause unrecorded" part-way through the pattern: at tt, Va 0.8 V, Vmax 1.2 V after 575.9 ns with Gear integration, at ss, -40 C, Va 0.8 V after 47.5 ns with trapezoidal integration and KLU, at ss, -40 C, Va 0.7 V after 1.089 us (hand runs with a 1 ns largest step). The last accepted steps before the stop were 0.5 ns long while the write-assist selector and a word-line driver swung by 1 V, so the integrator had stepped across whole edges and then found no solution at any smaller step. A tighter relative tolerance (1e-4) ran through but took twice as long. The largest step is now 0.2 ns, which ran through the failing stretch and is faster than 1 ns (1.06 s against 1.17 s of CPU time a simulated ns at ss, -40 C, Va 0.8 V), because fewer steps are rejected. Removing the bench's behavioural probes changed nothing.

## Power-up run stopped by the simulator
With a 100 ns largest step the power-up run stopped with a time step too small during the Va ramp at tt, ss, -40 C, sf, -40 C and fs, 105 C, and the power-down run at ss, -40 C while its preset start settled (sign-off simulation of both benches). A 10 ns largest step runs both through at tt and the power-down run at ss, -40 C (hand runs). The power-up run at ss, -40 C still stops between Va 0.6 V and 0.78 V with Gear or trapezoidal integration, a 2 ns step, reltol 1e-4 or gmin 1e-11; its accepted points show no node beyond the rails and no fast edge. With ngspice's debug output the stop shows as a solution of NaN at the first Newton iteration of the next step, whatever its size, so a device evaluation returns NaN. The run goes through with the 16 columns taken out of the macro, but not with any one of their parts (cells, rail switch, precharge and write, sense amplifier) taken out, nor with every cell tilted to defined data (hand runs). With KLU as the linear solver the run at ss, -40 C goes through, and at sf, -40 C it then stops as Va passes 0.45 V, where the Va detector releases the logic. KLU with reltol 1e-4 runs it through at all five corners (hand runs: 83 mV at ss, -40 C and 68 mV at sf, -40 C, the other three as before), and the bench now uses both. Which device evaluation gave the NaN under the default solver is still not known.

## March measurement window two cycles early
The first full sign-off run of the March bench printed two assist misses at five of six corners with no bit error and every rail within 24 mV. The bench's CE buffer crosses half Va in the first picoseconds of the transient start, before the controller drives it, and the measurement took that crossing as the first access; its window of 160 cycles then began with the two cycles before the reset was released, where no word line rises, and ended two accesses early. The measurement now looks for the first CE rise after the reset is released, and a stand-in deck with such a glitch is among its tests (it gave 3 misses with the old code).

## March at Va 0.7 V, ss, -40 C
The CI run's March bench at ss, -40 C, Va 0.7 V, Vmax 1.08 V counted 632 bit errors of 1280 bit reads, with every assist rail within 6 mV of its target; the same pattern passes at Va 0.7 V at the other four corners and at Va 0.8 V at all five. The row is a stretch row of the specification. A hand run of the first 600 ns of the pattern at that corner, with waveforms, shows that the reads come too late. In the first read (address 0) the word line reaches half Va 10.5 ns after the rising clock, behind the replica interlock, and the bitline is fully discharged 6 ns later. SAE starts to rise about 4 ns after the falling clock and takes another 4.5 ns to reach Va, so Q is still at 0.35 V, half of Va, 1 ns before the next rising clock, and the controller reads it as unknown. The read takes about 24.5 ns against the 24 ns period. About half of the reads expect the value that Q already holds, which gives the 632 errors. The clock-to-word-line path and the path from the falling clock to SAE are the same two paths that set the access time at Va 1.08 V. The row stands on the pending list.

## CI run over its time limit
The CI run of the previous submission did not finish within its 7200 s. Signoff ran one job a core on the eight cores, so the eleven March runs (about 3030 s of CPU time each at Va 0.8 V and 4040 s at Va 0.7 V) went in two rounds, and the last three 0.7 V runs started only when the first 0.8 V runs ended (that CI run took 7186 s, of which 7080 s were these two rounds). Looser simulator settings gave little: at ss, -40 C, Va 0.8 V over the first 600 ns of the pattern, a 0.3 ns or 0.5 ns largest step, abstol 1e-10 with vntol 1e-5, or a truncation factor of 12 changed the Newton iterations by 2% or less, and reltol 3e-3 saved 8% but moved the assist gap by 2.6 mV, where the March run at ff, 105 C is 6 mV from its limit (hand runs). CI then started signoff with eleven jobs, so that every March run started at once. With the present circuit and settings one March run alone takes 1515 s of CPU time at ss, -40 C, Va 0.8 V and 1991 s at Va 0.7 V (signoff sim), and eleven jobs on eight cores finished the whole CI run in 63 min, with the March runs sharing cores for 41 to 54 min each. CI now runs one job a core, so that each March run stays near its own length and inside the bench's limit of twice the longest; the whole CI run then took 69 min, with March runs of 30 to 39 min.

## Interlock lead under another integration method
Trapezoidal integration in the read bench would save 24% of its CPU time, but at ff, 105 C, Va 0.8 V, Vmax 1.08 V it gives an interlock lead of -0.36 ns and a word-line supply 23 mV from its target, where Gear integration gives +0.52 ns and 18 mV (signoff sim of the read bench at ff_hot against the CI run of an earlier submission). The word-line supply dips as the word line draws its charge, and the measured lead depends on whether that dip leaves the 30 mV band. The read bench stays with Gear integration, the sign-off setting, and the margin of the word-line supply at the fast corner is thin.

## Shorter clock high time at Va 1.08 V
Because SAE follows the falling clock, the access time at Va = Vmax = 1.08 V is the clock's high time (3.3 ns) plus about 1.2 ns to valid Q, while the bitline split at SAE is 954 mV at ss, -40 C (read bench in the CI run of an earlier submission). A high time of 2.6 ns or 2.3 ns at that supply gives 3.57 ns and 3.27 ns of access at ff, 105 C with no error, but at ss, -40 C the read bench counts 32 and 40 wrong bits and finds no valid Q (hand runs of the read bench). There the word line rises 2.8 ns after the clock, so a shorter high phase leaves neither the write nor the read a word-line pulse. The high time stays at 3.3 ns, and the access row stays open until the clock-to-word-line path is shorter.

## Sign-off stopped by a pending row with nothing under it
The next CI run ended in SIGNOFF FAIL after 5574 s although every binding row that failed was on the pending list. The model's first-fail Va row (ffva_gain) is a stretch row, which signoff prints and never fails, so its pending row had nothing under it, and signoff refuses such a row. The pending list now keeps the missing model figure under a project key without a colon.

## Where a March run spends its time
A profile of the first 20 cycles of the March bench at tt, Va 0.8 V, Vmax 1.2 V (ngspice rusage, one run alone) took 188 s: 2,227 time points, 11,047 Newton iterations (about 5 a point), and 174 s of that in loading the device models, so the 2,700 PSP transistors cost about 16 ms an iteration and the matrix solution under 5%. The steps follow the circuit's own activity, not the step limit: a 1 ns largest step in place of 0.2 ns took 10% less time (85 time points a cycle in place of 111), reltol 2e-3 8% less, and Gear integration 26% more. The read bench shows the same figures (about 5 iterations a point, 18 ms an iteration). With KLU in place of the default solver it took the same steps at ss, -40 C, Va 0.8 V, Vmax 1.08 V in 15% less time, but stopped with a time step too small at the bench clock buffer at ss, -40 C with TM_NOASSIST, Va 0.8 V, Vmax 1.32 V, where the default solver runs through (hand runs), so the read bench keeps the default solver. The whole pattern therefore costs about 9.4 s of CPU time a cycle at tt, and no simulator setting halves it; only fewer devices or fewer whole-macro runs would.

## Wrong row read at Va 0.8 V after the faster word-line path
With the assist selects and the replica started from the clock pin, the word-line enable fell 2.47 ns after the clock at ss, -40 C, Va 0.8 V, about a nanosecond earlier than before. The read bench then read row 15 in place of row 14 in its fourth cycle and counted 8 wrong bits (hand run with waveforms). The row enable came from the access phase, four gates after the clock, and rose 1.8 ns after it, while the address slave of bit 0 changed 1.8 ns after the clock and the predecoder later still. The last row's level shifter was selected for a moment and had not returned when the enable fell, so its word line rose. The row enable now comes from the window, two gates later, which gives the address 0.4 ns of margin at that corner and costs nothing at Va 1.08 V, where the word line waits for the replica. The clock pin had also grown from 2 um to 13 um of gate, and the internal clock then followed the pin by 0.82 ns at that corner, close to the 1 ns input hold. The first clock inverter now drives the sense-enable gate, and the fast inputs of the select gates are small, which leaves 9 um on the pin.

## Late write drive at Va 0.8 V
At ss, -40 C, Va 0.8 V the first write's row enable rose 5.5 ns after the clock and its word line 6.8 ns after it, against a 7 ns high time (hand run). The write drive and the row enable took WR from its slave latch, which settles about 1.5 ns after the clock at that corner and starts the run at mid-level. Both now take WR from the master decode, which is ready with the clock edge, and the slave only holds the write drive once the clock has fallen. The write drive still starts with the window, as the precharge turns off.

## Periphery leakage after assembly
The assembled macro leaked 5.73 nA a bit at ff, 105 C, Va = Vmax = 1.32 V, with 923 nA in the periphery against about 225 nA that the cells leave (leak bench). A per-block split of the landed circuit gave 446 nA in lds_ctrl, 150 nA in the word-line drivers, 91 nA in the sense amplifiers, 87 nA in the precharge and write drivers, 71 nA in the two supply selectors and 69 nA in the row decoder (per-block leakage bench, run on a variant of the macro that is not part of this design). Most of it is single off devices with the whole supply across them. Three device-level attempts were measured on that variant: write data gates on a write data supply that is low unless a write is registered, stacked register pull-downs with 0.25 um pull-ups and 0.25 um decoder pull-ups gave 5.17 nA a bit; a stacked pull-down in the word-line shifter as well gave 5.08 nA (periphery 757 nA); with the registers back at their landed sizing, 5.46 nA (periphery 855 nA). With the stacked registers the power-down run at ss, -40 C stopped with a time step too small 16 ns into its preset start, and with the write data supply and decoder change the power-up run at ss, -40 C stopped at 11.9 us, where the landed circuit runs through (hand runs). None of the three was kept, because each saved at most a tenth of the excess and broke a supply-ramp run. The rest is spread over control, supply selectors, word-line drivers and sense amplifiers, and only standby gating of the periphery reaches 225 nA.

## Read access at Va = Vmax = 1.08 V
The landed macro took 4.59 ns from the clock to valid Q at ss, -40 C, Va = Vmax = 1.08 V, against 4 ns: a 3.3 ns high time, 0.81 ns from the falling clock to SAE and 0.38 ns from SAE to Q (read bench in the CI run of an earlier submission). The high time could not shrink, because the word line rose 2.72 ns after the clock and a write's word line ended with the falling clock (a 2.6 ns high time lost 32 bits, hand runs). The attempts, each a `signoff sim` of the read bench at ss_cold:
1. The assist selects and the replica set by the clock pin with the decoded register masters, SAE three gates after the falling clock, a stronger replica trip, same high time: 4.20 ns, with the word line at 10% 1.99 ns after the clock.
2. As 1 with a 2.6 ns high time at Va of 1.0 V and above: 3.50 ns, 0 errors, split 808 mV, but reads of the wrong row at Va 0.8 V (see the entry on the wrong row).
3. As 2 with the write's word line ended by a replica cell on the dummy row, the row enable from the window and WR from its master: 3.56 ns at ss_cold, and 3.33 ns to 3.50 ns at the other four corners, every read-bench row met. At ss_cold the word line reaches 10% 2.07 ns after the clock, SAE follows the falling clock by 0.43 ns and Q follows SAE by 0.49 ns.

## March errors from a missing done that was there
The first CI run with the done gate counted 2048 errors at every corner, with no bit error, no assist miss and the controller done (CI run of this submission, stopped early). The measurement kept the done level in a vector named done, and the bench already has a digital node of that name, so `$&done` gave that node's four-value vector and the comparison read its first value, 0. The level now has a name of its own, and the stand-in decks pass done through a digital node named done, as the bench does; with the old code they gave 2048.

## Word-line supply dip with TM_NOASSIST at Va 1.08 V
With TM_NOASSIST and Va = Vmax = 1.08 V, VWL was 34.5 mV below Va when a write's word line crossed 5% at ff, 105 C, against 30 mV (noassist_rails, read bench in the final CI run of the previous submission). The selected driver's select and enable PMOS draw their gate and channel charge from VWL as the enable falls, before the word line moves, and the shortened access path left the four Va switches no time to refill the decoupling. Twice the switch pairs (eight) and twice the decoupling (4 um by 8 um a row) give 18.2 mV there and 11.6 mV at ss, -40 C (`signoff sim` of the read bench at ff_hot, TM_NOASSIST 1, and at ss_cold, Va = Vmax = 1.08 V), and the boosted write rail still settles 0.68 ns ahead of the word line at ff, 105 C, Va 0.8 V, Vmax 1.32 V. With the larger decoupling the power-down run at ss, -40 C stopped with a time step too small 31 ns into its preset start, and the power-up run at ss, -40 C at 11.6 us, both with the 10 ns largest step of that time; with 2 ns both ran through, and the eight switch pairs alone still stopped the power-up run (hand runs). The supply-ramp benches now take 1 ns steps (next entry).

## Read and power-up runs stopped after a diverged step
The CI run stopped the read bench at sf_cold, Va 0.8 V, Vmax 1.08 V at 117.7 ns and the power-up run at tt at 11.6 us, each with a time step too small. A hand run with a wrapper around the kit's PSP library, which reports every evaluation that returns a value that is not finite, showed the sequence. In each run a step of the largest size (0.5 ns and 10 ns) was tried as a regenerative event began: the write-done latch and the end of the write's word line in the read run, and the Va detector releasing the reset in the power-up run. Newton's method did not converge within that step. Its iterates left the rails (word line 6 at 4 V and WDE at 5 V in the read run, an address register's master latch at -6.5 V in the power-up run) and then grew to 1e11 V and NaN. When ngspice retries a smaller step, an OSDI device is evaluated at the last iterate rather than at a predicted value, and the PSP model has no voltage limiting, so every retry started from these values until the step ran out. The trouble node in the message (the bench clock buffer, the clk pin) is only the first node of a solution that is NaN throughout. No circuit fault was found behind either stop. The replica cell only moved the points where the large steps fell: with its RQB-side access device removed, both runs went through, and with that device's gate grounded the read run went through but the power-up run still stopped at 11.68 us (hand runs).

The read bench now takes at most 0.2 ns a step, as the March bench does, and runs through at sf_cold. At ss_cold, Va = Vmax = 1.08 V its figures are those of the 0.5 ns step within 0.5 ps for every time and 3.2 mV of split (signoff sim of the read bench with each step). The power-up run has no such fix yet. With a 2 ns step it went through at tt (60.6 mV) but stopped at sf_cold at 11.96 us (signoff sim), and with the 10 ns step and trtol=1 it went through at tt (59.6 mV) but stopped at sf_cold at 11.55 us (hand runs of the deck that signoff sim wrote). The same runs show that the 10 ns step misses part of the word-line glitch as Vmax rises: at ss_cold the highest word line over the first 1.2 us is 80.4 mV with a 10 ns step, 90.3 mV with 2 ns, 90.7 mV with 1 ns and 91.0 mV with 0.5 ns (hand runs), and at sf_cold it is 80.2 mV with trtol=1 against 74.0 mV. The power-up bench first kept the 10 ns step.

The supply-ramp benches now take at most 1 ns a step. Over three corners the power-up run went through with 1 ns at ss, -40 C, sf, -40 C and tt, while 2 ns with itl4=40 stopped at sf, -40 C and 2 ns with the default reltol stopped at ss, -40 C (hand runs of the deck that signoff sim wrote, on the design with the larger word-line supply decoupling). Since a microsecond at a 1 ns step costs about 45 s of CPU time, the wait with Va absent in both benches is now 2 us instead of 10 us; every word-line peak falls in the Vmax ramp or the preset start, and the figures are those of the 10 us wait (`signoff sim` of both benches at every corner).

## Slow wake of the switched control supply
Entries from here to the hold-leakage entry come from a variant of the macro with standby gating, which is not kept in this design. In the first form of the gating the header's gate was driven by an inverter with a 0.6 um pull-down, and the header (120 um at 0.35 um) carried 4 pF of MIM decoupling. In the read bench at ss, -40 C, Va = Vmax = 1.08 V, CE rises 1 ns after a rising clock with CE low, and the switched supply then took about 7 ns to come back, so the bench's first write was lost and its reads counted 32 wrong bits (signoff sim of the read bench, then a hand run with waveforms). The header's gate now has a 1.5 um pull-down, the header is 0.25 um long, and the supply is back within 1 ns of CE.

## MIM decoupling on the switched supply
With 2 pF of MIM capacitance on the switched supply, the read run at ss, -40 C, Va = Vmax = 1.08 V stopped with a time step too small at the bench clock buffer while the supply came up, with the default solver, with KLU and with reltol 1e-4 (hand runs). Without the capacitor it ran through. The capacitor is left out, so the supply dips by about 60 mV when SAE fires; access went from 3.56 ns to 3.73 ns with a 100 um header and to 3.68 ns with 160 um (signoff sim of the read bench at ss_cold).

## Operating point of the leakage runs
With the switched supply, the leak bench's operating point ran for more than 9 minutes of gmin stepping at ff, 105 C without an answer. The leak and per-block leak benches now start from the presets of every level shifter and of the cells, as the other transient benches do, and reach standby through the rising clock at 1 us.

## Footer of the Vmax logic
The supply selectors, the word-line enable and the word-line level shifters' pull-downs were put on a ground switched off in standby. The switched ground rose only to 75 mV to 80 mV in standby with a single 30 um footer and with two 50 um devices in series alike, and the total stayed at 3.65 nA a bit (leak bench at ff, 105 C). The selectors' NMOS that are off in standby have their gates on nodes that float with the switched ground, so their gate-source voltage stays at zero and each selector still sends about 21 nA into it (operating point of one selector at ff, 105 C, switched ground at 80 mV). The footer helps only the level shifters' pull-downs, whose gates are driven from true ground: the word-line drivers went from 132 nA to 57 nA with the longer select PMOS below. The single footer is kept. With the stacked footer the read run at ss, -40 C, Va = Vmax = 1.08 V, TM_NOASSIST at 0 raised no word line at all and counted 64 wrong bits (signoff sim), and so did a hand run of the same deck with the single footer and the shifters' pull-downs on true ground; the cause was not found, and the design as committed reads without error there.

## Time step too small at the clock pin
With the gating in place, the power-down run stopped with a time step too small at the clock pin at tt, sf, -40 C and ss, -40 C (after 5 ns, 2 ns and 1.5 us), the power-up run at ss, -40 C and sf, -40 C, the read run at ss, -40 C, Va = Vmax = 1.08 V with TM_NOASSIST once, and four of the first seven wake runs at ss, -40 C as the switched supply came up, each reporting the clock pin or the bench clock buffer that drives it (signoff sim). The first clock inverter, whose 3 um PMOS has the clock pin on its gate, had its n-well on the switched supply. With that inverter on Va the power-down run at tt runs through (62.9 mV, hand run), and so does a start of the same run in standby with the switched supply and ground preset low (63.0 mV, hand run); the power-down bench now starts that way, and the inverter stays on Va. That is not the whole cause. With both changes the power-down run at ss, -40 C still stops 1.465 us into the run, as Va ramps down, and the wake runs at ss, -40 C still stop 2.7 ns to 10 ns into the run, as the switched supply comes up after CE (signoff sim). A weaker pull-down on the header's gate (0.4 um), which slows that rise, moved the stop from 2.7 ns to 5.1 ns (hand run). The start states of the dummy row and its replica cell, which are on the switched supply, were also scaled with it, without effect. Which device evaluation fails is not known, and the gating is not ready while these runs stop.

## Word-line supply dip with TM_NOASSIST after the gating
At ss, -40 C, Va = Vmax = 1.08 V with TM_NOASSIST, the word-line supply is 36 mV below Va when the word line crosses 10% of its swing, against a limit of 30 mV (signoff sim of the read bench on every form from the switched Vmax ground on). With only the control block switched it was 25.8 mV. The change came with the 0.25 um select PMOS of the word-line drivers and the shifters' switched ground, and which of the two causes it has not been isolated. The row was already open at ff, 105 C (34.5 mV).

## Standby gating short of the hold-leakage limit
The gating leaves 3.68 nA a bit at ff, 105 C, Va = Vmax = 1.32 V against 3 nA (per-block leak bench, signoff sim). Each step was measured with the leak bench unless said:

5. A switched Va (120 um header at 0.35 um, 4 pF of MIM capacitance) for the control block, the predecoders and the row selects, every control output tied low in standby, the write drivers' data gates low and the selectors' shifters held: 4.04 nA, periphery 491 nA. The wake was too slow (see above).
6. A stronger standby driver, a 160 um header at 0.25 um without the capacitor, a 30 um switched ground for the Vmax logic and the word-line shifters' pull-downs, and a 3 um, 0.25 um select PMOS in the word-line drivers: 3.65 nA, periphery 390 nA.
7. The switched ground through two 50 um devices in series: 3.65 nA.
8. The access window's read pull-down back on true ground: 3.64 nA.
9. The register and latch n-wells on Va: 3.65 nA, with the switched supply at 489 mV and the switched ground at 80 mV in standby.
10. The first clock inverter back on Va: 3.68 nA, periphery 397 nA (per-block leak bench; the leak bench itself stopped with a time step too small 6.7 ns into the run).

What is left of the periphery's 397 nA is spread out: the sense amplifiers' output stages and tails (91 nA), the Vmax logic of the supply selectors and the word-line enable (132 nA, mostly PMOS that are off with the full Vmax across them, which a switched ground does not reach), the precharge and write drivers (48 nA), the word-line drivers' enable stacks (56 nA), the ungated part of the control block (39 nA) and the Va-present detector (16 nA). About 175 nA more must go.
The variant is not kept, because its supply-ramp, wake, 0.8 V read and leak runs stopped with a time step too small, and the row stays unmet.

## March run stopped with a 0.3 ns largest step
With the largest step of the march bench raised from 0.2 ns to 0.3 ns, the run at ss_cold, Va 0.8 V, Vmax 1.08 V stopped with a time step too small at 2.109 us of 2.338 us (`signoff sim` of the march bench, cause unrecorded). Cut copies of 24 cycles had run through at ss_cold (Va 0.8 V and 0.7 V) and ff_hot with 2% to 16% fewer iterations. The bench keeps 0.2 ns.

## Power-up runs stopped at the cold crossings
The power-up run stopped with a time step too small at three crossings (`make crossings-macro`, commands C12 and C13 of the crossings record): at ff, -40 C, best-case passives, Va = Vmax = 1.32 V, 3.50 us into the run as Va ramped, at ss, -40 C, best-case passives, Va 0.8 V, Vmax 1.08 V, at 3.99 us near the end of the Va ramp, and at ss_cold with Va 0.8 V, Vmax 1.32 V, at 4.94 us. Each reported a step of 1.25e-21 s at the clock pin, as the stops of the diverged-step class did. The same bench ran through at sf_cold with Va 0.8 V, Vmax 1.32 V and at ss_cold with Va = Vmax = 1.32 V. With the largest step halved to 0.5 ns and nothing else changed, all three decks that signoff sim wrote ran through, with highest word lines of 64.2 mV, 90.9 mV and 91.7 mV in 761 s to 828 s of analysis time (hand runs), so the stops belong to the diverged-step class. The power-up bench now takes at most 0.5 ns a step, which doubles its run time.

## Gated variant merged with the larger word-line supply
The standby-gated variant (hold-leakage attempt 11, branch wip-gate2) was merged with the eight word-line supply switch pairs, the larger word-line driver decoupling and the shorter bench steps, and then met three failures (signoff sim of each bench, with hand runs for the waveforms):

- The read run at ss, -40 C, Va 0.8 V counted 16 wrong bits. The A0 register took the next address, because its second and third clock inverters ran from the switched supply, which sags to 0.70 V, and delayed CK and CKN past the 1 ns input hold. Both inverters are back on Va, and the run reads every bit with an access of 12.20 ns. CKN still falls about 0.2 ns after A0 moves, and no bench checks that hold margin.
- The power-up run stopped with a time step too small at tt, sf, -40 C and ss, -40 C, because the registered enable came up high during the Va ramp and opened the header as the reset released. The reset now clears that enable, and all three runs go through (56.4, 52.0 and 46.5 mV).
- Three wake runs at ss, -40 C, Va 0.8 V still stop as the header opens, and the two runs at Va 1.08 V that start the switched supply high see a false first clock edge from the bench's clock buffer and count 24 wrong bits. Neither cause has been found, so the gating is not in this design and leaks 3.74 nA a bit there.

## Q off its rail at the next rising clock
At ss, -40 C, Va 1.0 V on the 6 ns clock, a held Q sat 27.7 mV from its rail 0.1 ns before the next rising clock (read bench, `signoff sim` at Va 1.0 V, design with the cells' ground rail). The sense pulse lasted the whole delay chain, which at that supply ends with the rising clock, and the turn-off of the output stage kicked Q just before the edge: the set enable's channel charge lifted a 1, and RESET, discharged only after the delayed enable rose, pumped the floating node between the pull-down pair to -0.2 V and pulled a 0 below ground through the still-open pull-down. The long 0.3/0.5 um keeper could not restore Q in time. Wider keepers alone gave 21.4 mV, swapping the order of the set and reset stacks gave 17.3 mV (with 0.04 ns more access), and also swapping the pull-down stack made it worse (27.1 mV, 39.3 mV with the shorter pulse). The design takes a 1.0/0.2 um keeper pull-up pair, a 0.6 um keeper pull-down stack and a sense pulse of six chain stages in place of eight, which gave 15.6 to 16.9 mV at ss_cold, Va 0.8 V and 1.0 V, on the schematic.

## Merged wells under the cells
With the cells placed directly on top of the cell-supply switches, the switches' n-well (full width at their top edge) merged with the cells' n-well stripe, and Magic's extraction lost the body of all 32 pull-ups ("Device pmos does not have a compatible substrate node") and reported a parasitic pnp on VMC. The tap row's substrate ties also sat 0.2 um from that well (NW.f). The cells now sit 0.7 um above the switches, with the bitlines and VMC bridged on Metal2, so that the two wells (both on Vmax, each with its own ties) stay apart by more than the same-net spacing.

## Sense bitlines at 0.4 um from the edge
Drawn with its bitlines at x = 0.4 um, the pitch of the cells, the sense amplifier's Metal1 lanes to its bitline vias came within 0.09 um of its Va strap on the slice edge (M1.b). Its bitlines now run at 0.5 um and meet the precharge block's lines in a widened Metal2 joint at the boundary (without it, M2.a at the step).

## Bitcell pitch and height
At a pitch of 3.4 to 3.6 um the two 0.5 um pull-up gates and the cross-coupling poly pads could not meet poly spacing or the pad's contact-to-diffusion spacing, so the cell is 4.0 um wide with the pull-ups at 1.5 and 2.5 um. At the generator's default contact spacing the access device's contacts could not land on both the shared bitline edge and the pull-down's storage contact in a 1.2 um cell; the access device is generated with its contacts 0.03 um further out (gate_to_diffcont 0.25). The cell is 4.8 um2, against the 4 um2 that the plan hoped for under logic rules.

## Paint left from an earlier run
Drawing a block twice in one folder stacked new paint on the old, because Magic reopens the .mag that an earlier run saved (shown as Gat.d errors and doubled devices). The slice script now starts from an empty build folder.

## Sense amplifier wiring across the D track
A latch quad centred in the slice could not be wired, because the D track at the slice's centre blocks Metal2 across the middle of the diffusion. The quads are off centre with their gate contacts on the outer side, and Metal1 carries the crossings under D.

## Word lines at the first time point of the power-down run
On the extracted column the power-down bench reported 123 to 153 mV of word line at every corner, against 64 mV on the schematic. The peak sat at the first time point of the uic start, where the column's coupling capacitors share the preset nodes' charge with the word lines; 5 ns later every word line was at 0 V, and it stayed there through the whole ramp (hand run of the deck at tt with the word lines written out). The bench now takes the peak from 0.1 us, still 0.9 us before Va starts down.

## Sense amplifier wiring on the extracted column
The first drawing of the sense amplifier stacked its devices in one column 45 um tall. On the extracted column it carried 19.7 fF of wiring on SAE, 11 to 12 fF on Q and on each sense node, and access_1v08 rose from 3.59 ns to 4.08 ns at ss_cold (the falling clock to SAE from 0.43 to 0.59 ns, SAE to Q from 0.49 to 0.89 ns). A larger SAE driver made it 4.11 ns, because its predriver loads the first clock inverter. The redrawn block, two devices a row and 31.1 um tall, carries 9.2 fF on SAE and 5.5 fF on Q and gives 3.80 ns.
