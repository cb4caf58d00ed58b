march measurement stand-in, clean run

* Expected figures
*   bit_errors 0, assist_misses 0, done 1, errors 0
*   assist_gap_mv 25.0: VMC15 on access 159, the last read (10 on VMC0 at access 16, 20 and 5
*   on VWL at accesses 0 and 143, 50 on VMC15 at access 100 only after the word line has risen)
*   energy_pj 14.000: 1 mW over 160 accesses of 14 ns (10 mW before and after them)
* CE rises after clock 3, so access k is registered at clock k + 4. WE, like the controller's
* outputs, changes 0.3 ns after a clock and holds the value for the next access. Writes are
* accesses 0 to 15 and the odd accesses 17 to 143, the rest are reads. Rails are switched at
* 0.3 ns to 0.7 ns and the highest word line rises at 1 V/ns from 1.5 ns.

* Stand-in circuit of the clean run
.include measure_march_clean.inc

* Controller outputs
VCE ce 0 pwl(0 0 {access(-1,0.3n)} 0 {access(-1,0.4n)} {vdd} {access(159,0.3n)} {vdd} {access(159,0.4n)} 0)

* Controller reset, released after clock 2 as in the bench
VRST rstin 0 pwl(0 0 {2.5*per} 0 {2.5*per+tedge} {vdd})

.include ../../benches/march_measure.inc
.end
