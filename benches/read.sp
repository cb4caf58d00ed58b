lipdualsupplysram read testbench

.include $ROOT/cells/lds_column.sp
.include $ROOT/cells/lds_macro.sp

* conditions
.param tm=0
.include $ROOT/benches/clock.inc
.param thold=1n
.param tedge=100p
.func tch(k) {(k-1)*per + thold}
* Keep the default solver. KLU took the same steps 15% faster at ss, -40 C, but stopped with a
* time step too small at ss, -40 C with TM_NOASSIST, Va 0.8 V, Vmax 1.32 V, and the default
* solver is not slowed by the cold corner here.
* Limit the step to 0.2 ns, as in the March bench. A 0.5 ns step tried across the end of a
* write at sf, -40 C, Va 0.8 V failed to converge, and the retries started from the diverged
* voltages and stopped the run (see the design failures).
* Stop 1 ns after the twelfth rising clock, the last instant that a figure reads. The idle
* cycle after it cost 4% of the iterations and changed no figure.
.tran 0.1n {12*per + 1n} 0 0.2n uic

* supplies
VVA  va   0 {vdd}
VVMX vmax 0 {vmax}
VBEN vben 0 {vdd}

* parameters seen by the control block
VPPER pper 0 {per}
VPTM  ptm  0 {tm}

* clock
VCK ckin 0 pulse(0 {vdd} {per} {tedge} {tedge} {thigh-tedge} {per})
XBCK clk ckin vben 0 sg13g2_buf_2

* operations, one value a cycle, changed thold after each rising edge
* cycle:  1 W15  2 R14  3 R15  4 R14  5 R15  6 W13  7 idle  8 W6  9 W7  10 R6  11 R7  12 idle
VCE cein 0 pwl(0 0 {tch(1)} 0 {tch(1)+tedge} {vdd} {tch(7)} {vdd} {tch(7)+tedge} 0 {tch(8)} 0 {tch(8)+tedge} {vdd}
+ {tch(12)} {vdd} {tch(12)+tedge} 0)
VWE wein 0 pwl(0 0 {tch(1)} 0 {tch(1)+tedge} {vdd} {tch(2)} {vdd} {tch(2)+tedge} 0 {tch(6)} 0 {tch(6)+tedge} {vdd}
+ {tch(10)} {vdd} {tch(10)+tedge} 0)

* address bits; rows 15, 14, 15, 14, 15, 13, 13, 6, 7, 6, 7, 7
VA0 a0in 0 pwl(0 0 {tch(1)} 0 {tch(1)+tedge} {vdd} {tch(2)} {vdd} {tch(2)+tedge} 0 {tch(3)} 0 {tch(3)+tedge} {vdd}
+ {tch(4)} {vdd} {tch(4)+tedge} 0 {tch(5)} 0 {tch(5)+tedge} {vdd} {tch(8)} {vdd} {tch(8)+tedge} 0
+ {tch(9)} 0 {tch(9)+tedge} {vdd} {tch(10)} {vdd} {tch(10)+tedge} 0 {tch(11)} 0 {tch(11)+tedge} {vdd})
VA1 a1in 0 pwl(0 0 {tch(1)} 0 {tch(1)+tedge} {vdd} {tch(6)} {vdd} {tch(6)+tedge} 0 {tch(8)} 0 {tch(8)+tedge} {vdd})
VA2 a2in 0 pwl(0 0 {tch(1)} 0 {tch(1)+tedge} {vdd})
VA3 a3in 0 pwl(0 0 {tch(1)} 0 {tch(1)+tedge} {vdd} {tch(8)} {vdd} {tch(8)+tedge} 0)
XBA0 a0 a0in vben 0 sg13g2_buf_1
XBA1 a1 a1in vben 0 sg13g2_buf_1
XBA2 a2 a2in vben 0 sg13g2_buf_1
XBA3 a3 a3in vben 0 sg13g2_buf_1

* data: phase 1 puts 5555 on D, phase 0 puts aaaa
* phases by cycle: 1 0 1 0 1 0 0 1 0 0 1 1
VDP dpin 0 pwl(0 0 {tch(1)} 0 {tch(1)+tedge} {vdd} {tch(2)} {vdd} {tch(2)+tedge} 0 {tch(3)} 0 {tch(3)+tedge} {vdd}
+ {tch(4)} {vdd} {tch(4)+tedge} 0 {tch(5)} 0 {tch(5)+tedge} {vdd} {tch(6)} {vdd} {tch(6)+tedge} 0
+ {tch(8)} 0 {tch(8)+tedge} {vdd} {tch(9)} {vdd} {tch(9)+tedge} 0 {tch(11)} 0 {tch(11)+tedge} {vdd})
XBDP dp dpin vben 0 sg13g2_buf_2
XBDN dn dp vben 0 sg13g2_inv_2
XBD0  d0  dp vben 0 sg13g2_buf_1
XBD1  d1  dn vben 0 sg13g2_buf_1
XBD2  d2  dp vben 0 sg13g2_buf_1
XBD3  d3  dn vben 0 sg13g2_buf_1
XBD4  d4  dp vben 0 sg13g2_buf_1
XBD5  d5  dn vben 0 sg13g2_buf_1
XBD6  d6  dp vben 0 sg13g2_buf_1
XBD7  d7  dn vben 0 sg13g2_buf_1
XBD8  d8  dp vben 0 sg13g2_buf_1
XBD9  d9  dn vben 0 sg13g2_buf_1
XBD10 d10 dp vben 0 sg13g2_buf_1
XBD11 d11 dn vben 0 sg13g2_buf_1
XBD12 d12 dp vben 0 sg13g2_buf_1
XBD13 d13 dn vben 0 sg13g2_buf_1
XBD14 d14 dp vben 0 sg13g2_buf_1
XBD15 d15 dn vben 0 sg13g2_buf_1

* control pins
XBCE ce cein vben 0 sg13g2_buf_1
XBWE we wein vben 0 sg13g2_buf_1
VTM tmin 0 {tm*vdd}
XBTM tmp tmin vben 0 sg13g2_buf_1

* macro
XMAC clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 tmp
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 va vmax 0 lds_macro

* output loads: 20 fF of wire and pin each
CQ0 q0 0 20f
CQ1 q1 0 20f
CQ2 q2 0 20f
CQ3 q3 0 20f
CQ4 q4 0 20f
CQ5 q5 0 20f
CQ6 q6 0 20f
CQ7 q7 0 20f
CQ8 q8 0 20f
CQ9 q9 0 20f
CQ10 q10 0 20f
CQ11 q11 0 20f
CQ12 q12 0 20f
CQ13 q13 0 20f
CQ14 q14 0 20f
CQ15 q15 0 20f

* every cell holds aaaa, the opposite of the first word written
.include $ROOT/benches/read_preset.inc
.include $ROOT/benches/start.inc

.include $ROOT/benches/read_measure.inc
.end
