march measurement stand-in, controller errors and assist misses

* The waveforms are those of measure_march_clean.sp except for the changes below.
* Expected figures
*   bit_errors 1029: err10, err2 and err0 high at the end (err3 is high only from access 50 to 120)
*   done 0: the controller never finishes
*   assist_misses 3: VMC15 40 mV low at read 18, VMC0 35 mV low at read 158 and no word line
*   at write 141 (VMC0 29 mV low at read 20 is no miss)
*   assist_gap_mv 40.0
*   errors 3080: 1029 + 3, plus 2048 for the missing done
*   energy_pj 28.700: 2 mW over the accesses and 10 mW during access 80, so
*   (160 x 2 mW + 8 mW) x 14 ns / 160

* Conditions
.param vdd=0.8 vmax=1.2 tm=0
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

* Controller status, 1029 errors and never done
VERR0 err0 0 pwl(0 0 {access(20,5n)} 0 {access(20,5.05n)} 1)
VERR1 err1 0 0
VERR2 err2 0 pwl(0 0 {access(100,5n)} 0 {access(100,5.05n)} 1)
VERR3 err3 0 pwl(0 0 {access(50,5n)} 0 {access(50,5.05n)} 1 {access(120,5n)} 1 {access(120,5.05n)} 0)
VERR4 err4 0 0
VERR5 err5 0 0
VERR6 err6 0 0
VERR7 err7 0 0
VERR8 err8 0 0
VERR9 err9 0 0
VERR10 err10 0 pwl(0 0 {access(150,5n)} 0 {access(150,5.05n)} 1)
VDONE donelev 0 0

* Highest word line, Va on reads and Vmax on writes, cancelled on access 141
VWLA wla 0 pulse(0 {vdd} {access(0,1.5n)} 0.8n 0.5n 5n {per} 160)
VWLB wlb wla pulse(0 {vmax-vdd} {access(0,2.3n)} 0.4n 0.5n 4.6n {per} 16)
VWLC wlc wlb pulse(0 {vmax-vdd} {access(17,2.3n)} 0.4n 0.5n 4.6n {2*per} 64)
VWLD wlany wlc pwl(0 0 {access(141,1.5n)} 0 {access(141,2.3n)} {-vdd} {access(141,2.7n)} {-vmax}
+ {access(141,7.3n)} {-vmax} {access(141,7.8n)} 0)

* Supply power, 2 mW over the accesses and 10 mW in access 80
VPWR pwr 0 pwl(0 10m {access(0,-0.95n)} 10m {access(0,-0.85n)} 2m {access(80,0n)} 2m {access(80,0.1n)} 10m
+ {access(81,0n)} 10m {access(81,0.1n)} 2m {access(160,1.05n)} 2m {access(160,1.15n)} 10m)

* Inner nodes of the macro
.subckt standin

* Cell supplies at Vmax on the reads
VMCA mca 0 {vdd}
VMCB mcb mca pulse(0 {vmax-vdd} {access(16,0.3n)} 0.4n 0.5n 8.3n {2*per} 64)
VMCC mcc mcb pulse(0 {vmax-vdd} {access(144,0.3n)} 0.4n 0.5n 8.3n {per} 16)
VMC0 vmc0 mcc pwl(0 0 {access(20,0.8n)} 0 {access(20,0.9n)} -0.029 {access(20,8n)} -0.029 {access(20,8.1n)} 0
+ {access(158,0.8n)} 0 {access(158,0.9n)} -0.035 {access(158,8n)} -0.035 {access(158,8.1n)} 0)
VMC15 vmc15 mcc pwl(0 0 {access(18,0.8n)} 0 {access(18,0.9n)} -0.04 {access(18,8n)} -0.04 {access(18,8.1n)} 0)

* Word-line supply at Vmax on the writes
VWLSA wsa 0 {vdd}
VWLSB wsb wsa pulse(0 {vmax-vdd} {access(0,0.3n)} 0.4n 0.5n 8.3n {per} 16)
VWLSC wsc wsb pulse(0 {vmax-vdd} {access(17,0.3n)} 0.4n 0.5n 8.3n {2*per} 64)
VWLS vwl wsc pwl(0 0 {access(0,0.8n)} 0 {access(0,0.9n)} -0.02 {access(0,8n)} -0.02 {access(0,8.1n)} 0
+ {access(143,0.8n)} 0 {access(143,0.9n)} -0.005 {access(143,8n)} -0.005 {access(143,8.1n)} 0)
.ends
XMAC standin

.include ../../benches/march_measure.inc
.end
