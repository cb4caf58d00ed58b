march measurement stand-in, no reset input

* Expected: ngspice reports the missing reset vector

* Stand-in circuit of the clean run
.include measure_march_clean.inc

* Controller outputs
VCE ce 0 pwl(0 0 {access(-1,0.3n)} 0 {access(-1,0.4n)} {vdd} {access(159,0.3n)} {vdd} {access(159,0.4n)} 0)

* The controller's reset input is missing, so the first access cannot be found

.include ../../benches/march_measure.inc
.end
