* March measurement stand-in of a clean run, everything but CE and the controller's reset.
* Included by the stand-in decks that differ from the clean run only in those two inputs;
* access k is registered at clock k + 4 (see measure_march_clean.sp for the figures).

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
* (CE and the controller's reset come from the deck)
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
* done passes through a digital node named done, as in the bench, whose vector must not
* be taken for the measurement's own
VDONE donea 0 pwl(0 0 {access(160,0.3n)} 0 {access(160,0.35n)} 1)
adone [donea] [done] done_in
adonelev [done] [donelev] done_out
.model done_in adc_bridge in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p
.model done_out dac_bridge out_low=0 out_high=1 out_undef=0.5 input_load=1f t_rise=50p t_fall=50p
RDONE donelev 0 1meg

* Highest word line, Va on reads and Vmax on writes
VWLA wla 0 pulse(0 {vdd} {access(0,1.5n)} 0.8n 0.5n 5n {per} 160)
VWLB wlb wla pulse(0 {vmax-vdd} {access(0,2.3n)} 0.4n 0.5n 4.6n {per} 16)
VWLC wlany wlb pulse(0 {vmax-vdd} {access(17,2.3n)} 0.4n 0.5n 4.6n {2*per} 64)

* Supply power, one flat level over the accesses
VPWR pwr 0 pwl(0 10m {access(0,-0.95n)} 10m {access(0,-0.85n)} 1m {access(160,1.05n)} 1m {access(160,1.15n)} 10m)

* Inner nodes of the macro
.subckt standin

* Cell supplies at Vmax on the reads
VMCA mca 0 {vdd}
VMCB mcb mca pulse(0 {vmax-vdd} {access(16,0.3n)} 0.4n 0.5n 8.3n {2*per} 64)
VMCC mcc mcb pulse(0 {vmax-vdd} {access(144,0.3n)} 0.4n 0.5n 8.3n {per} 16)
VMC0 vmc0 mcc pwl(0 0 {access(16,0.8n)} 0 {access(16,0.9n)} -0.01 {access(16,8n)} -0.01 {access(16,8.1n)} 0)
VMC15 vmc15 mcc pwl(0 0 {access(100,3n)} 0 {access(100,3.1n)} -0.05 {access(100,6n)} -0.05 {access(100,6.1n)} 0
+ {access(159,0.8n)} 0 {access(159,0.9n)} -0.025 {access(159,8n)} -0.025 {access(159,8.1n)} 0)

* Word-line supply at Vmax on the writes
VWLSA wsa 0 {vdd}
VWLSB wsb wsa pulse(0 {vmax-vdd} {access(0,0.3n)} 0.4n 0.5n 8.3n {per} 16)
VWLSC wsc wsb pulse(0 {vmax-vdd} {access(17,0.3n)} 0.4n 0.5n 8.3n {2*per} 64)
VWLS vwl wsc pwl(0 0 {access(0,0.8n)} 0 {access(0,0.9n)} -0.02 {access(0,8n)} -0.02 {access(0,8.1n)} 0
+ {access(143,0.8n)} 0 {access(143,0.9n)} -0.005 {access(143,8n)} -0.005 {access(143,8.1n)} 0)
.ends
XMAC standin
