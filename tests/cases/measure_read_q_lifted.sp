read measurement stand-in, Q off its rail between reads (larger distance first)

* The waveforms are those of measure_read_late.sp except that q0 45 mV above Va before the rising clock that ends cycle 3, q1 24 mV below ground before the one that ends cycle 10.
* Expected figures
*   q_rail_mv 45.0 (cycle 3, 24 in cycle 10)
*   every other figure as in the late case
* Word lines rise at 0.5 V/ns, so 10% is reached 0.24 ns after the start on a write to Vmax
* and 0.16 ns after it on a read to Va. Every rail enters the 30 mV band at the middle of
* its 1.16 V to 1.18 V segment.

* Conditions
.param vdd=0.8 vmax=1.2 tm=0
.param per=14n thigh=7n tedge=100p
.func cycle(k, x) {k*per + x}
.tran 0.1n {13.5*per} 0 0.5n uic

* Supplies and bench parameters
VVA va 0 {vdd}
VVMX vmax 0 {vmax}
VPPER pper 0 {per}
VPTM ptm 0 {tm}

* Clock at half Va 50 ps after k*per
VCK clk 0 pulse(0 {vdd} {per} {tedge} {tedge} {thigh-tedge} {per})

* Word on Q, 5555 while qe is high, bits 0 to 13 settle 5 ns after the clock
VQE qe 0 pwl(0 {vdd} {cycle(2,4.9n)} {vdd} {cycle(2,5.1n)} 0 {cycle(3,4.9n)} 0 {cycle(3,5.1n)} {vdd}
+ {cycle(4,4.9n)} {vdd} {cycle(4,5.1n)} 0 {cycle(5,4.9n)} 0 {cycle(5,5.1n)} {vdd}
+ {cycle(11,4.9n)} {vdd} {cycle(11,5.1n)} 0)
EQO qo 0 va qe 1
EQ0 q0 qoff0 qe 0 1
VOFF0 qoff0 0 pwl(0 0 {cycle(4,-0.5n)} 0 {cycle(4,-0.3n)} 0.045 {cycle(4,0n)} 0.045 {cycle(4,0.2n)} 0)
EQ1 q1 qoff1 qo 0 1
VOFF1 qoff1 0 pwl(0 0 {cycle(11,-0.5n)} 0 {cycle(11,-0.3n)} -0.024 {cycle(11,0n)} -0.024 {cycle(11,0.2n)} 0)
EQ2 q2 0 qe 0 1
EQ3 q3 0 qo 0 1
EQ4 q4 0 qe 0 1
EQ5 q5 0 qo 0 1
EQ6 q6 0 qe 0 1
EQ7 q7 0 qo 0 1
EQ8 q8 0 qe 0 1
EQ9 q9 0 qo 0 1
EQ10 q10 0 qe 0 1
EQ11 q11 0 qo 0 1
EQ12 q12 0 qe 0 1
EQ13 q13 0 qo 0 1

* Measured columns, half Va at the access time after the clock's half-Va point
VQ14 q14 0 pwl(0 {vdd} {cycle(2,5.95n)} {vdd} {cycle(2,6.15n)} 0 {cycle(3,2.95n)} 0 {cycle(3,3.15n)} {vdd}
+ {cycle(4,1.95n)} {vdd} {cycle(4,2.15n)} 0 {cycle(5,1.95n)} 0 {cycle(5,2.15n)} {vdd}
+ {cycle(11,1.95n)} {vdd} {cycle(11,2.15n)} 0)
VQ15 q15 0 pwl(0 0 {cycle(2,5.95n)} 0 {cycle(2,6.15n)} {vdd} {cycle(3,1.95n)} {vdd} {cycle(3,2.15n)} 0
+ {cycle(4,1.95n)} 0 {cycle(4,2.15n)} {vdd} {cycle(5,1.95n)} {vdd} {cycle(5,2.15n)} 0
+ {cycle(11,3.95n)} 0 {cycle(11,4.15n)} {vdd})

* Inner nodes of the macro
.subckt standin

* Sense enable on every read, half Va 2 ns after k*per
VSAE sae 0 pwl(0 0 {cycle(2,1.95n)} 0 {cycle(2,2.05n)} {vdd} {cycle(2,6n)} {vdd} {cycle(2,6.1n)} 0
+ {cycle(3,1.95n)} 0 {cycle(3,2.05n)} {vdd} {cycle(3,6n)} {vdd} {cycle(3,6.1n)} 0
+ {cycle(4,1.95n)} 0 {cycle(4,2.05n)} {vdd} {cycle(4,6n)} {vdd} {cycle(4,6.1n)} 0
+ {cycle(5,1.95n)} 0 {cycle(5,2.05n)} {vdd} {cycle(5,6n)} {vdd} {cycle(5,6.1n)} 0
+ {cycle(10,1.95n)} 0 {cycle(10,2.05n)} {vdd} {cycle(10,6n)} {vdd} {cycle(10,6.1n)} 0
+ {cycle(11,1.95n)} 0 {cycle(11,2.05n)} {vdd} {cycle(11,6n)} {vdd} {cycle(11,6.1n)} 0)

* Bitlines, flat from 1 ns on writes and from 1.5 ns on reads until 8 ns
VBL15 bl15 0 pwl(0 {vdd} {cycle(1,0.5n)} {vdd} {cycle(1,1n)} 0.02 {cycle(1,8n)} 0.02 {cycle(1,8.5n)} {vdd}
+ {cycle(3,1n)} {vdd} {cycle(3,1.5n)} {vdd-0.3} {cycle(3,8n)} {vdd-0.3} {cycle(3,8.5n)} {vdd}
+ {cycle(5,1n)} {vdd} {cycle(5,1.5n)} {vdd-0.2} {cycle(5,8n)} {vdd-0.2} {cycle(5,8.5n)} {vdd}
+ {cycle(8,0.5n)} {vdd} {cycle(8,1n)} 0.1 {cycle(8,8n)} 0.1 {cycle(8,8.5n)} {vdd}
+ {cycle(10,1n)} {vdd} {cycle(10,1.5n)} {vdd-0.1} {cycle(10,8n)} {vdd-0.1} {cycle(10,8.5n)} {vdd})
VBLB15 blb15 0 pwl(0 {vdd} {cycle(2,1n)} {vdd} {cycle(2,1.5n)} {vdd-0.1} {cycle(2,8n)} {vdd-0.1} {cycle(2,8.5n)} {vdd}
+ {cycle(4,1n)} {vdd} {cycle(4,1.5n)} {vdd-0.1} {cycle(4,8n)} {vdd-0.1} {cycle(4,8.5n)} {vdd}
+ {cycle(6,0.5n)} {vdd} {cycle(6,1n)} 0.005 {cycle(6,8n)} 0.005 {cycle(6,8.5n)} {vdd}
+ {cycle(9,0.5n)} {vdd} {cycle(9,1n)} 0.1 {cycle(9,8n)} 0.1 {cycle(9,8.5n)} {vdd}
+ {cycle(11,1n)} {vdd} {cycle(11,1.5n)} {vdd-0.1} {cycle(11,8n)} {vdd-0.1} {cycle(11,8.5n)} {vdd})
VBL14 bl14 0 pwl(0 {vdd} {cycle(2,1n)} {vdd} {cycle(2,1.5n)} {vdd-0.1} {cycle(2,8n)} {vdd-0.1} {cycle(2,8.5n)} {vdd}
+ {cycle(4,1n)} {vdd} {cycle(4,1.5n)} {vdd-0.1} {cycle(4,8n)} {vdd-0.1} {cycle(4,8.5n)} {vdd}
+ {cycle(6,0.5n)} {vdd} {cycle(6,1n)} 0.035 {cycle(6,8n)} 0.035 {cycle(6,8.5n)} {vdd}
+ {cycle(9,0.5n)} {vdd} {cycle(9,1n)} 0.1 {cycle(9,8n)} 0.1 {cycle(9,8.5n)} {vdd}
+ {cycle(11,1n)} {vdd} {cycle(11,1.5n)} {vdd-0.1} {cycle(11,8n)} {vdd-0.1} {cycle(11,8.5n)} {vdd})
VBLB14 blb14 0 pwl(0 {vdd} {cycle(1,0.5n)} {vdd} {cycle(1,1n)} 0.01 {cycle(1,8n)} 0.01 {cycle(1,8.5n)} {vdd}
+ {cycle(3,1n)} {vdd} {cycle(3,1.5n)} {vdd-0.25} {cycle(3,8n)} {vdd-0.25} {cycle(3,8.5n)} {vdd}
+ {cycle(5,1n)} {vdd} {cycle(5,1.5n)} {vdd-0.35} {cycle(5,8n)} {vdd-0.35} {cycle(5,8.5n)} {vdd}
+ {cycle(8,0.5n)} {vdd} {cycle(8,1n)} 0.1 {cycle(8,8n)} 0.1 {cycle(8,8.5n)} {vdd}
+ {cycle(10,1n)} {vdd} {cycle(10,1.5n)} {vdd-0.1} {cycle(10,8n)} {vdd-0.1} {cycle(10,8.5n)} {vdd})

* Word lines, starting at 1.0 ns in cycle 1, 0.8 ns in cycle 3, 0.9 ns in cycle 5, 0.85 ns in cycle 6
VWL15 wl15 0 pwl(0 0 {cycle(1,1n)} 0 {cycle(1,3.4n)} {vmax} {cycle(1,7n)} {vmax} {cycle(1,7.5n)} 0
+ {cycle(3,0.8n)} 0 {cycle(3,2.4n)} {vdd} {cycle(3,7n)} {vdd} {cycle(3,7.5n)} 0
+ {cycle(5,0.9n)} 0 {cycle(5,2.5n)} {vdd} {cycle(5,7n)} {vdd} {cycle(5,7.5n)} 0)
VWL13 wl13 0 pwl(0 0 {cycle(6,0.85n)} 0 {cycle(6,3.25n)} {vmax} {cycle(6,7n)} {vmax} {cycle(6,7.5n)} 0)
VWL14 wl14 0 0
VWL7 wl7 0 0
VWL6 wl6 0 0

* Cell supply of column 15, band entry at 0.4 ns in cycle 3 and 0.3 ns in cycle 5, 1.1 V on
* the unchecked reads
VVMC15 vmc15 0 pwl(0 {vdd} {cycle(2,0.1n)} {vdd} {cycle(2,0.5n)} 1.1 {cycle(2,9n)} 1.1 {cycle(2,9.5n)} {vdd}
+ {cycle(3,0.1n)} {vdd} {cycle(3,0.3n)} {vmax-0.04} {cycle(3,0.5n)} {vmax-0.02} {cycle(3,0.7n)} {vmax-0.01}
+ {cycle(3,0.9n)} {vmax-0.01} {cycle(3,0.96n)} {vmax-0.028} {cycle(3,9n)} {vmax-0.028} {cycle(3,9.5n)} {vdd}
+ {cycle(4,0.1n)} {vdd} {cycle(4,0.5n)} 1.1 {cycle(4,9n)} 1.1 {cycle(4,9.5n)} {vdd}
+ {cycle(5,0.1n)} {vdd} {cycle(5,0.2n)} {vmax-0.04} {cycle(5,0.4n)} {vmax-0.02} {cycle(5,0.6n)} {vmax-0.025}
+ {cycle(5,9n)} {vmax-0.025} {cycle(5,9.5n)} {vdd}
+ {cycle(10,0.1n)} {vdd} {cycle(10,0.5n)} 1.1 {cycle(10,9n)} 1.1 {cycle(10,9.5n)} {vdd}
+ {cycle(11,0.1n)} {vdd} {cycle(11,0.5n)} 1.1 {cycle(11,9n)} 1.1 {cycle(11,9.5n)} {vdd})

* Word-line supply, band entry at 0.4 ns in cycle 1 and 0.6 ns in cycle 6, 1.1 V on the
* unchecked writes
VVWL vwl 0 pwl(0 {vdd} {cycle(1,0.1n)} {vdd} {cycle(1,0.3n)} {vmax-0.04} {cycle(1,0.5n)} {vmax-0.02}
+ {cycle(1,0.7n)} {vmax-0.015} {cycle(1,9n)} {vmax-0.015} {cycle(1,9.5n)} {vdd}
+ {cycle(6,0.1n)} {vdd} {cycle(6,0.5n)} {vmax-0.04} {cycle(6,0.7n)} {vmax-0.02} {cycle(6,9n)} {vmax-0.02}
+ {cycle(6,9.5n)} {vdd}
+ {cycle(8,0.1n)} {vdd} {cycle(8,0.5n)} 1.1 {cycle(8,9n)} 1.1 {cycle(8,9.5n)} {vdd}
+ {cycle(9,0.1n)} {vdd} {cycle(9,0.5n)} 1.1 {cycle(9,9n)} 1.1 {cycle(9,9.5n)} {vdd})
.ends
XMAC standin

.include ../../benches/read_measure.inc
.end
