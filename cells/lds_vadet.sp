* lds_vadet
.subckt lds_vadet VA RST VMAX VSS

* Va against a fraction of Vmax
* an inverter on Vmax whose input is Va, with its pull-down and pull-up about equal in
* strength so that a common shift of both thresholds moves the trip little; it trips near
* 0.42 Vmax, and both devices are long so that the crowbar current at Va 0.8 V stays small
XSP S1 VA VMAX VMAX sg13_lv_pmos w=0.30u l=2.0u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XSN S1 VA VSS  VSS  sg13_lv_nmos w=0.15u l=2.0u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* hysteresis
* pulls S1 down harder once Va is present, so that a slow Va ramp gives one clean edge
XHN S1 S2 NH  VSS  sg13_lv_nmos w=0.15u l=4.0u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XHE NH VA VSS VSS  sg13_lv_nmos w=0.15u l=4.0u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* buffer on Vmax
XB1P S2 S1 VMAX VMAX sg13_lv_pmos w=0.30u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XB1N S2 S1 VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* reset driver
* RST changes only with a supply ramp, so it is sized for leakage, not speed
XB3P RST S2 VMAX VMAX sg13_lv_pmos w=0.30u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XB3N RST S2 VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends
