# Run time

The figures below are from the CI run of commit 88c7ed5, before the column slice was drawn.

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
