march measurement stand-in, TM_NOASSIST

* The waveforms are those of measure_march_clean.sp except that TM_NOASSIST is set, the word
* line rises to Va on every access and the rails stay at Va, with the changes below.
* Expected figures
*   assist_misses 1: VWL left at Vmax on write 31
*   assist_gap_mv 400.0
*   bit_errors 0, done 1, errors 1
*   (VMC0 20 mV low at read 30, VMC15 10 mV high at read 144)
*   energy_pj 21.000: 1.5 mW over 160 accesses of 14 ns

* Conditions
.param vdd=0.8 vmax=1.2 tm=1
.param per=14n thigh=7n tedge=100p
.func access(k, x) {(k+4)*per + x}
.tran 0.1n {167*per} 0 1n uic

* Supplies and bench parameters
VVA va 0 {vdd}
VVMX vmax 0 {vmax}
VPPER pper 0 {per}
VPTM ptm 0 {tm}

* Clock at half Va 50 ps after k*per
VCK clk 0 pulse(0 {vdd} {per} {tedge} {tedge} {thigh-tedge} {per})

* Controller outputs
VCE ce 0 pwl(0 0 {access(-1,0.3n)} 0 {access(-1,0.4n)} {vdd} {access(159,0.3n)} {vdd} {access(159,0.4n)} 0)

* Controller reset, released after clock 2 as in the bench
VRST rstin 0 pwl(0 0 {2.5*per} 0 {2.5*per+tedge} {vdd})
VWE1 we1 0 pwl(0 0 {access(-1,0.3n)} 0 {access(-1,0.4n)} {vdd} {access(15,0.3n)} {vdd} {access(15,0.4n)} 0)
VWE2 we we1 pulse(0 {vdd} {access(16,0.3n)} 0.1n 0.1n {per-0.1n} {2*per} 64)

* Controller status, no errors and done at the end
VERR0 err0 0 0
VERR1 err1 0 0
VERR2 err2 0 0
VERR3 err3 0 0
VERR4 err4 0 0
VERR5 err5 0 0
VERR6 err6 0 0
VERR7 err7 0 0
VERR8 err8 0 0
VERR9 err9 0 0
VERR10 err10 0 0
VDONE donelev 0 pwl(0 0 {access(160,0.3n)} 0 {access(160,0.35n)} 1)

* Highest word line at Va
VWL wlany 0 pulse(0 {vdd} {access(0,1.5n)} 0.8n 0.5n 5n {per} 160)

* Supply power, one flat level over the accesses
VPWR pwr 0 pwl(0 10m {access(0,-0.95n)} 10m {access(0,-0.85n)} 1.5m {access(160,1.05n)} 1.5m {access(160,1.15n)} 10m)

* Inner nodes of the macro
.subckt standin

* Cell supplies at Va
VMCA mcc 0 {vdd}
VMC0 vmc0 mcc pwl(0 0 {access(30,0.8n)} 0 {access(30,0.9n)} -0.02 {access(30,8n)} -0.02 {access(30,8.1n)} 0)
VMC15 vmc15 mcc pwl(0 0 {access(144,0.8n)} 0 {access(144,0.9n)} 0.01 {access(144,8n)} 0.01 {access(144,8.1n)} 0)

* Word-line supply at Va, left at Vmax on write 31
VWLSA wsc 0 {vdd}
VWLS vwl wsc pwl(0 0 {access(31,0.3n)} 0 {access(31,0.7n)} {vmax-vdd} {access(31,9n)} {vmax-vdd} {access(31,9.5n)} 0)
.ends
XMAC standin

.include ../../benches/march_measure.inc
.end
