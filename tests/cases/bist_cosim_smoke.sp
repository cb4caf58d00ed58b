BIST co-simulation smoke test with every Q bit read as 0

.include bist_cosim_harness.inc

* Both bridges see 0 V
vqhi q_hi_level 0 0
vqlo q_lo_level 0 0

.control
set num_threads=1
save errors0_level errors1_level errors2_level errors3_level errors4_level errors5_level
+ errors6_level errors7_level errors8_level errors9_level errors10_level
+ done_level fail_level ce_level
tran 1n 2.04u

* Read the final state
let last = length(time) - 1
let errors = v(errors0_level)[last] + 2*v(errors1_level)[last] + 4*v(errors2_level)[last] + 8*v(errors3_level)[last]
+ + 16*v(errors4_level)[last] + 32*v(errors5_level)[last] + 64*v(errors6_level)[last] + 128*v(errors7_level)[last]
+ + 256*v(errors8_level)[last] + 512*v(errors9_level)[last] + 1024*v(errors10_level)[last]
let done_final = v(done_level)[last]
let fail_final = v(fail_level)[last]
let ce_final = v(ce_level)[last]
echo "errors = $&errors"
echo "done = $&done_final"
echo "fail = $&fail_final"
echo "ce = $&ce_final"
.endc

.end
