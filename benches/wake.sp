lipdualsupplysram standby and wake testbench

.include $ROOT/cells/lds_column.sp
.include $ROOT/cells/lds_macro.sp

* conditions
.param tm=0
.include $ROOT/benches/clock.inc
.param thold=1n
.param tedge=100p
.param tsb=100n
* rising clocks: 1 write, 2 standby entry, then the clock held low for tsb, 3 read, 4 write,
* 5 read
.func tck(k) {k*per + (k > 2.5 ? tsb : 0)}
.func tch(k) {tck(k) + thold}
.tran 0.1n {tck(5) + per + 1n} 0 0.5n uic
* Keep the default solver. It is not slowed by the cold corner here: the runs at ss, -40 C
* took 110 to 131 s of analysis time against 106 to 126 s at tt (CI run of commit 563075d).

* supplies
VVA  va   0 {vdd}
VVMX vmax 0 {vmax}
VBEN vben 0 {vdd}
VPTM ptm  0 {tm}

* clock
VCK ckin 0 pwl(0 0
+ {tck(1)} 0 {tck(1)+tedge} {vdd} {tck(1)+thigh} {vdd} {tck(1)+thigh+tedge} 0
+ {tck(2)} 0 {tck(2)+tedge} {vdd} {tck(2)+thigh} {vdd} {tck(2)+thigh+tedge} 0
+ {tck(3)} 0 {tck(3)+tedge} {vdd} {tck(3)+thigh} {vdd} {tck(3)+thigh+tedge} 0
+ {tck(4)} 0 {tck(4)+tedge} {vdd} {tck(4)+thigh} {vdd} {tck(4)+thigh+tedge} 0
+ {tck(5)} 0 {tck(5)+tedge} {vdd} {tck(5)+thigh} {vdd} {tck(5)+thigh+tedge} 0)
XBCK clk ckin vben 0 sg13g2_buf_2

* operations, changed thold after each rising clock
* cycle:  1 W5 5555  2 standby  3 R5  4 W10 aaaa  5 R10
VCE cein 0 pwl(0 {vdd} {tch(1)} {vdd} {tch(1)+tedge} 0 {tch(2)} 0 {tch(2)+tedge} {vdd})
VWE wein 0 pwl(0 {vdd} {tch(1)} {vdd} {tch(1)+tedge} 0 {tch(3)} 0 {tch(3)+tedge} {vdd}
+ {tch(4)} {vdd} {tch(4)+tedge} 0)

* row 5 is 0101 and row 10 is 1010, so A0 and A2 share one line and A1 and A3 its inverse
VAP apin 0 pwl(0 {vdd} {tch(3)} {vdd} {tch(3)+tedge} 0)
XBAP ap apin vben 0 sg13g2_buf_2
XBAN an ap vben 0 sg13g2_inv_2
XBA0 a0 ap vben 0 sg13g2_buf_1
XBA1 a1 an vben 0 sg13g2_buf_1
XBA2 a2 ap vben 0 sg13g2_buf_1
XBA3 a3 an vben 0 sg13g2_buf_1

* data: 5555 up to the second write, then aaaa
VDP dpin 0 pwl(0 {vdd} {tch(3)} {vdd} {tch(3)+tedge} 0)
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

* rows 5 and 10 hold the opposite of what is written to them, the rest aaaa
.include $ROOT/benches/wake_preset.inc
.include $ROOT/benches/start.inc

.include $ROOT/benches/wake_measure.inc
.end
