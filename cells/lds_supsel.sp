* lds_supsel
.subckt lds_supsel SEL SELB RST GMAX GVA VMAX VSS

* level shifter to Vmax
* each load is a cross-coupled PMOS in series with a PMOS on the same arm's input, which is
* only slightly on while its pull-down fights it (gate at Va) and fully on when the arm rises,
* so the shifter flips at Va 0.7 V against Vmax 1.32 V and rises fast
XLNH HB  SEL  VSS VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XLNL H   SELB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XLPH HA  HB   VMAX VMAX sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.076p pd=1.48u ps=0.78u
XLIH H   SELB HA   VMAX sg13_lv_pmos w=0.40u l=0.13u ad=0.076p as=0.136p pd=0.78u ps=1.48u
XLPL HBA H    VMAX VMAX sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.076p pd=1.48u ps=0.78u
XLIL HB  SEL  HBA  VMAX sg13_lv_pmos w=0.40u l=0.13u ad=0.076p as=0.136p pd=0.78u ps=1.48u

* reset to the Va side
* holds H low while Va is absent, when neither input is defined
XRST H   RST  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* non-overlap gates on Vmax
* each gate takes the other's output ahead of the buffers, and the two buffer chains are
* alike, so no switch turns on before the other switch's gate has started to leave its on
* level; the dead time is one gate
XGMP1 GMI H    VMAX VMAX sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XGMP2 GMI GVI  VMAX VMAX sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XGMN1 GMI H    NM   VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
XGMN2 NM  GVI  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
XGVP1 GVI HB   VMAX VMAX sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XGVP2 GVI GMI  VMAX VMAX sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XGVN1 GVI HB   NV   VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
XGVN2 NV  GMI  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u

* gate buffers
* GMAX carries sixteen 2 um switches, about 70 fF with its wire, and GVA sixteen 2 um ones
XBM1P GMIB GMI  VMAX VMAX sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBM1N GMIB GMI  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBM2P GMAX GMIB VMAX VMAX sg13_lv_pmos w=3.0u l=0.18u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XBM2N GMAX GMIB VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XBV1P GVIB GVI  VMAX VMAX sg13_lv_pmos w=1.0u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBV1N GVIB GVI  VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XBV2P GVA  GVIB VMAX VMAX sg13_lv_pmos w=3.0u l=0.18u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XBV2N GVA  GVIB VSS  VSS  sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends
