lipdualsupplysram March C- testbench

.include $ROOT/cells/lds_column.sp
.include $ROOT/cells/lds_macro.sp

* conditions
.param tm=0
.include $ROOT/benches/clock.inc
.param tedge=100p
.param tco=200p
* keep the default truncation-error bound of the other benches; ngspice would tighten it to 1
* for the bridges and the controller, and 20 stopped the run with a time step too small.
* A 0.2 ns largest step resolves every switching edge: with 1 ns the integrator stepped
* 0.5 ns across whole 1 V swings and then found no solution at any step. Trapezoidal
* integration with the KLU solver is the fastest setting that ran through (hand runs).
.option xtrtol=7 method=trap klu
.tran 0.1n {167*per} 0 0.2n uic

* supplies; the bench buffers have their own
VVA  va   0 {vdd}
VVMX vmax 0 {vmax}
VBEN vben 0 {vdd}

* parameters seen by the control block
VPPER pper 0 {per}
VPTM  ptm  0 {tm}

* clock and reset
VCK ckin 0 pulse(0 {vdd} {per} {tedge} {tedge} {thigh-tedge} {per})
XBCK clk ckin vben 0 sg13g2_buf_2
VRST rstin 0 pwl(0 0 {2.5*per} 0 {2.5*per+tedge} {vdd})
abclk [clk rstin] [bclk rst_n] from_va
.model from_va adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Q into two thresholds, so that a level between them reads as unknown
aqhi [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [q_hi15 q_hi14 q_hi13 q_hi12 q_hi11 q_hi10 q_hi9 q_hi8 q_hi7 q_hi6 q_hi5 q_hi4 q_hi3 q_hi2 q_hi1 q_hi0] q_above_70
aqlo [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [q_lo15 q_lo14 q_lo13 q_lo12 q_lo11 q_lo10 q_lo9 q_lo8 q_lo7 q_lo6 q_lo5 q_lo4 q_lo3 q_lo2 q_lo1 q_lo0] q_above_30
.model q_above_70 adc_bridge in_low={0.7*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model q_above_30 adc_bridge in_low={0.3*vdd} in_high={0.3*vdd} rise_delay=10p fall_delay=10p

* March C- controller
* tco stands for the controller's clock-to-output delay until the routed netlist gives it
abist [q_lo15 q_lo14 q_lo13 q_lo12 q_lo11 q_lo10 q_lo9 q_lo8 q_lo7 q_lo6 q_lo5 q_lo4 q_lo3 q_lo2 q_lo1 q_lo0
+ q_hi15 q_hi14 q_hi13 q_hi12 q_hi11 q_hi10 q_hi9 q_hi8 q_hi7 q_hi6 q_hi5 q_hi4 q_hi3 q_hi2 q_hi1 q_hi0
+ rst_n bclk]
+ [spare1 spare0 errors10 errors9 errors8 errors7 errors6 errors5 errors4 errors3 errors2 errors1 errors0
+ fail done bd15 bd14 bd13 bd12 bd11 bd10 bd9 bd8 bd7 bd6 bd5 bd4 bd3 bd2 bd1 bd0 ba3 ba2 ba1 ba0 bwe bce]
+ lds_bist
.model lds_bist d_cosim simulation="$ROOT/build/bist/lds_bist_cosim.so" delay={tco}

* controller status as levels
aerr [errors10 errors9 errors8 errors7 errors6 errors5 errors4 errors3 errors2 errors1 errors0 done]
+ [err10 err9 err8 err7 err6 err5 err4 err3 err2 err1 err0 donelev] to_unit
.model to_unit dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p

* controller outputs through kit buffers on the bench supply
adrv [bce bwe ba3 ba2 ba1 ba0 bd15 bd14 bd13 bd12 bd11 bd10 bd9 bd8 bd7 bd6 bd5 bd4 bd3 bd2 bd1 bd0]
+ [cein wein a3in a2in a1in a0in d15in d14in d13in d12in d11in d10in d9in d8in d7in d6in d5in d4in d3in d2in d1in d0in] to_va
.model to_va dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
XBCE ce cein vben 0 sg13g2_buf_1
XBWE we wein vben 0 sg13g2_buf_1
XBA0 a0 a0in vben 0 sg13g2_buf_1
XBA1 a1 a1in vben 0 sg13g2_buf_1
XBA2 a2 a2in vben 0 sg13g2_buf_1
XBA3 a3 a3in vben 0 sg13g2_buf_1
XBD0 d0 d0in vben 0 sg13g2_buf_1
XBD1 d1 d1in vben 0 sg13g2_buf_1
XBD2 d2 d2in vben 0 sg13g2_buf_1
XBD3 d3 d3in vben 0 sg13g2_buf_1
XBD4 d4 d4in vben 0 sg13g2_buf_1
XBD5 d5 d5in vben 0 sg13g2_buf_1
XBD6 d6 d6in vben 0 sg13g2_buf_1
XBD7 d7 d7in vben 0 sg13g2_buf_1
XBD8 d8 d8in vben 0 sg13g2_buf_1
XBD9 d9 d9in vben 0 sg13g2_buf_1
XBD10 d10 d10in vben 0 sg13g2_buf_1
XBD11 d11 d11in vben 0 sg13g2_buf_1
XBD12 d12 d12in vben 0 sg13g2_buf_1
XBD13 d13 d13in vben 0 sg13g2_buf_1
XBD14 d14 d14in vben 0 sg13g2_buf_1
XBD15 d15 d15in vben 0 sg13g2_buf_1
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

* every cell starts at ffff, so the first element flips them all
.include $ROOT/benches/march_preset.inc
.include $ROOT/benches/start.inc

* macro supply power, a probe
BPWR pwr 0 V=-(v(va)*i(VVA) + v(vmax)*i(VVMX))

* highest word line, a probe for the assist check
BWLANY wlany 0 V=max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(xmac.wl0), v(xmac.wl1)), v(xmac.wl2)), v(xmac.wl3)), v(xmac.wl4)), v(xmac.wl5)), v(xmac.wl6)), v(xmac.wl7)), v(xmac.wl8)), v(xmac.wl9)), v(xmac.wl10)), v(xmac.wl11)), v(xmac.wl12)), v(xmac.wl13)), v(xmac.wl14)), v(xmac.wl15))

.include $ROOT/benches/march_measure.inc
.end
