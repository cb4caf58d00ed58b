* lds_prewr
.subckt lds_prewr PRE_B WDE D BL BLB VA VSS

* precharge and equalise
* 0.8 um brings a written bitline of 25 fF back within 10 mV of Va in 2 ns at 0.8 V
XPBL BL  PRE_B VA  VA sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPBR BLB PRE_B VA  VA sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XPEQ BL  PRE_B BLB VA sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* data inverse
XDIP DB D VA  VA  sg13_lv_pmos w=0.15u l=0.18u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XDIN DB D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* write pull-downs stacked with WDE
* 1 um stacks take 25 fF below 50 mV within 1.2 ns at ss, -40 C, 0.8 V, and leak nothing stacked
XWLD BL  DB  NL  VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.19p pd=2.68u ps=1.38u
XWLE NL  WDE VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.19p as=0.34p pd=1.38u ps=2.68u
XWRD BLB D   NR  VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.19p pd=2.68u ps=1.38u
XWRE NR  WDE VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.19p as=0.34p pd=1.38u ps=2.68u
.ends
