* lds_column
.subckt lds_column BL BLB VMC VSSC WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAX GVA D Q VA VMAX VSS

* cells
XC0 BL BLB WL0 VMC VMAX VSSC VSS lds_bitcell
XC1 BL BLB WL1 VMC VMAX VSSC VSS lds_bitcell
XC2 BL BLB WL2 VMC VMAX VSSC VSS lds_bitcell
XC3 BL BLB WL3 VMC VMAX VSSC VSS lds_bitcell
XC4 BL BLB WL4 VMC VMAX VSSC VSS lds_bitcell
XC5 BL BLB WL5 VMC VMAX VSSC VSS lds_bitcell
XC6 BL BLB WL6 VMC VMAX VSSC VSS lds_bitcell
XC7 BL BLB WL7 VMC VMAX VSSC VSS lds_bitcell
XC8 BL BLB WL8 VMC VMAX VSSC VSS lds_bitcell
XC9 BL BLB WL9 VMC VMAX VSSC VSS lds_bitcell
XC10 BL BLB WL10 VMC VMAX VSSC VSS lds_bitcell
XC11 BL BLB WL11 VMC VMAX VSSC VSS lds_bitcell
XC12 BL BLB WL12 VMC VMAX VSSC VSS lds_bitcell
XC13 BL BLB WL13 VMC VMAX VSSC VSS lds_bitcell
XC14 BL BLB WL14 VMC VMAX VSSC VSS lds_bitcell
XC15 BL BLB WL15 VMC VMAX VSSC VSS lds_bitcell

* cell supply switches
XSW GMAX GVA VMC VA VMAX lds_railsw

* precharge and write
XPW PRE_B WDE D BL BLB VA VSS lds_prewr

* sense
XSA BL BLB SAE Q VA VSS lds_sense
.ends
