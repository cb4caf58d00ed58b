* lds_railsw
.subckt lds_railsw GMAX GVA RAIL VA VMAX

* rail switches, n-well on Vmax
* 2 um settles about 50 fF of rail within 30 mV of Vmax in 0.8 ns at ss, -40 C, Va 0.8 V
XSWM RAIL GMAX VMAX VMAX sg13_lv_pmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* returns the rail to Va in the low phase and holds it while a word line draws on it; its
* n-well on Vmax raises its threshold, so it is as wide as the Vmax switch
XSWA RAIL GVA  VA   VMAX sg13_lv_pmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends
