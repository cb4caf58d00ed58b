wake measurement stand-in, wrong and unknown bits

* Expected figures
*   errors 3: q3 wrong in both reads, q6 at half Va in the second read
*   vwl_standby_mv 800.0
*   other figures as in the clean case
* Word lines rise at 0.5 V/ns from 1 ns after the clock, so 5% of Va is reached 0.08 ns
* after the start on the read and 10% of Vmax 0.216 ns after it on the write.

* Conditions
.param vdd=0.8 vmax=1.08 tm=0
.param per=14n thigh=7n tedge=100p tsb=100n
.func tck(k) {k*per + (k > 2.5 ? tsb : 0)}
.func at(k, x) {tck(k) + x}
.tran 0.1n {tck(5) + per + 1n} 0 0.5n uic

* Supplies and bench parameters
VVA va 0 {vdd}
VVMX vmax 0 {vmax}
VPTM ptm 0 {tm}

* Clock at half Va at each tck(k)
VCK clk 0 pwl(0 0 {at(1,-50p)} 0 {at(1,50p)} {vdd} {at(1,thigh-50p)} {vdd} {at(1,thigh+50p)} 0
+ {at(2,-50p)} 0 {at(2,50p)} {vdd} {at(2,thigh-50p)} {vdd} {at(2,thigh+50p)} 0
+ {at(3,-50p)} 0 {at(3,50p)} {vdd} {at(3,thigh-50p)} {vdd} {at(3,thigh+50p)} 0
+ {at(4,-50p)} 0 {at(4,50p)} {vdd} {at(4,thigh-50p)} {vdd} {at(4,thigh+50p)} 0
+ {at(5,-50p)} 0 {at(5,50p)} {vdd} {at(5,thigh-50p)} {vdd} {at(5,thigh+50p)} 0)

* Word on Q, 5555 while qe is high, aaaa from 5 ns into the second read
VQE qe 0 pwl(0 {vdd} {at(5,4.9n)} {vdd} {at(5,5.1n)} 0)
EQO qo 0 va qe 1
EQ0 q0 0 qe 0 1
EQ1 q1 0 qo 0 1
EQ2 q2 0 qe 0 1
EQ3 q3 0 qe 0 1
EQ4 q4 0 qe 0 1
EQ5 q5 0 qo 0 1
VQ6 q6 0 pwl(0 {vdd} {at(5,4.9n)} {vdd} {at(5,5.1n)} {vdd/2})
EQ7 q7 0 qo 0 1
EQ8 q8 0 qe 0 1
EQ9 q9 0 qo 0 1
EQ10 q10 0 qe 0 1
EQ11 q11 0 qo 0 1
EQ12 q12 0 qe 0 1
EQ13 q13 0 qo 0 1
EQ14 q14 0 qe 0 1
EQ15 q15 0 qo 0 1

* Inner nodes of the macro
.subckt standin
VWL5 wl5 0 pwl(0 0 {at(3,1n)} 0 {at(3,2.6n)} {vdd} {at(3,7n)} {vdd} {at(3,7.5n)} 0)
VWL10 wl10 0 pwl(0 0 {at(4,1n)} 0 {at(4,3.16n)} {vmax} {at(4,7n)} {vmax} {at(4,7.5n)} 0)
VVMC0 vmc0 0 pwl(0 {vdd} {at(3,0.1n)} {vdd} {at(3,0.5n)} {vmax-0.02} {at(3,8n)} {vmax-0.02} {at(3,8.5n)} {vdd})
VVWL vwl 0 pwl(0 {vdd} {at(4,0.1n)} {vdd} {at(4,0.5n)} {vmax-0.025} {at(4,8n)} {vmax-0.025} {at(4,8.5n)} {vdd})
VBL0 bl0 0 pwl(0 {vdd} {at(4,0.1n)} {vdd} {at(4,0.5n)} 0.035 {at(4,8n)} 0.035 {at(4,8.5n)} {vdd})
VBLB1 blb1 0 pwl(0 {vdd} {at(4,0.1n)} {vdd} {at(4,0.5n)} 0.02 {at(4,8n)} 0.02 {at(4,8.5n)} {vdd})
* write data supply at 12 mV in standby, raised for the write
.ends
XMAC standin

.include ../../benches/wake_measure.inc
.end
