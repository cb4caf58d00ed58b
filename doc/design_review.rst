Design review
=============

The plan was reviewed before any circuit existed, by reviewers who had only the
requirements and the plan. Each row below is a case that they worked through and
showed to fail, with the fix that the design now carries and the test or run that
covers it. Rows DR-11 to DR-13 come from a second reading of the plan. Project rows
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
     - Access is the high time, CLK fall to SAE and SAE to Q; SAE is two gates
       after the clock input.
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
   * - The sense enable has a three-stage driver ending in 30/8 um, and the access window is
       held while SAE is on its way to the columns.
     - The sense amplifiers load SAE with 240 fF; with a weaker driver precharge could start
       while the isolation pairs were still open.
     - ``read_errors``, ``sense_split``.
   * - The bench period at Va 0.8 V is 14 ns (7 ns high), and the high time at Va 1.08 V
       is 3 ns.
     - At ss, -40 C, Va 0.8 V the 5 ns low phase did not hold the word-line fall, precharge
       and the rail's return; at Va 1.08 V the word line needs 2.7 ns.
     - ``read``, ``march``.
