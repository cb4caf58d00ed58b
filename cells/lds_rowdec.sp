* lds_rowdec
.subckt lds_rowdec A0 A1 A2 A3 ROWEN WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 VA VSS

* address inverses
XI0 A0 AB0 VA VSS lds_rowdec_inv
XI1 A1 AB1 VA VSS lds_rowdec_inv
XI2 A2 AB2 VA VSS lds_rowdec_inv
XI3 A3 AB3 VA VSS lds_rowdec_inv

* predecode low pair
XL0 AB1 AB0 PL0 VA VSS lds_rowdec_and2
XL1 AB1 A0  PL1 VA VSS lds_rowdec_and2
XL2 A1  AB0 PL2 VA VSS lds_rowdec_and2
XL3 A1  A0  PL3 VA VSS lds_rowdec_and2

* predecode high pair
XH0 AB3 AB2 PH0 VA VSS lds_rowdec_and2
XH1 AB3 A2  PH1 VA VSS lds_rowdec_and2
XH2 A3  AB2 PH2 VA VSS lds_rowdec_and2
XH3 A3  A2  PH3 VA VSS lds_rowdec_and2

* row gates
* rows are selected for the access phase alone, so a deselected row's level shifter has the
* whole low phase to return; the word-line drivers take the timed enable
XR0 PL0 PH0 ROWEN WLB0 VA VSS lds_rowdec_nand3
XR1 PL1 PH0 ROWEN WLB1 VA VSS lds_rowdec_nand3
XR2 PL2 PH0 ROWEN WLB2 VA VSS lds_rowdec_nand3
XR3 PL3 PH0 ROWEN WLB3 VA VSS lds_rowdec_nand3
XR4 PL0 PH1 ROWEN WLB4 VA VSS lds_rowdec_nand3
XR5 PL1 PH1 ROWEN WLB5 VA VSS lds_rowdec_nand3
XR6 PL2 PH1 ROWEN WLB6 VA VSS lds_rowdec_nand3
XR7 PL3 PH1 ROWEN WLB7 VA VSS lds_rowdec_nand3
XR8 PL0 PH2 ROWEN WLB8 VA VSS lds_rowdec_nand3
XR9 PL1 PH2 ROWEN WLB9 VA VSS lds_rowdec_nand3
XR10 PL2 PH2 ROWEN WLB10 VA VSS lds_rowdec_nand3
XR11 PL3 PH2 ROWEN WLB11 VA VSS lds_rowdec_nand3
XR12 PL0 PH3 ROWEN WLB12 VA VSS lds_rowdec_nand3
XR13 PL1 PH3 ROWEN WLB13 VA VSS lds_rowdec_nand3
XR14 PL2 PH3 ROWEN WLB14 VA VSS lds_rowdec_nand3
XR15 PL3 PH3 ROWEN WLB15 VA VSS lds_rowdec_nand3
.ends

.subckt lds_rowdec_inv A Y VA VSS
XP Y A VA  VA  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends

* predecoded lines fan out to four row gates
.subckt lds_rowdec_and2 A B Y VA VSS
XPA YB A VA  VA  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPB YB B VA  VA  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNA YB A M   VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.136p as=0.076p pd=1.48u ps=0.78u
XNB M  B VSS VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.076p as=0.136p pd=0.78u ps=1.48u
XOP Y YB VA  VA  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XON Y YB VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends

.subckt lds_rowdec_nand3 A B C Y VA VSS
XPA Y A VA  VA  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPB Y B VA  VA  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPC Y C VA  VA  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNC Y C M1  VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
XNB M1 B M2 VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.114p as=0.114p pd=0.98u ps=0.98u
XNA M2 A VSS VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
.ends
