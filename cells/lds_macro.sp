* lds_macro
.subckt lds_macro CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 TM_NOASSIST
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VA VMAX VSS

* control
XCTRL CLK CE WE TM_NOASSIST A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 
+ RST AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 
+ ROWEN PRE_B WDE WLENB SAE RDA RDAB WBA WBAB VWL VA VMAX VSS lds_ctrl

* Va-present detector
XVAD VA RST VMAX VSS lds_vadet

* cell supply driver, shared by the switches of the 16 columns
XVMC RDA RDAB RST GMAXC GVAC VMAX VSS lds_supsel

* word-line supply selector
* eight switch pairs, so that the Va side refills the decoupling while a word line rises with
* VWL on Va; with four, VWL sat 34.5 mV below Va at the word line's 5% point at ff, 105 C,
* Va = Vmax = 1.08 V, and the Vmax side must charge twice the decoupling in the same time
XVWL WBA WBAB RST GMAXW GVAW VMAX VSS lds_supsel
XVWS0 GMAXW GVAW VWL VA VMAX lds_railsw
XVWS1 GMAXW GVAW VWL VA VMAX lds_railsw
XVWS2 GMAXW GVAW VWL VA VMAX lds_railsw
XVWS3 GMAXW GVAW VWL VA VMAX lds_railsw
XVWS4 GMAXW GVAW VWL VA VMAX lds_railsw
XVWS5 GMAXW GVAW VWL VA VMAX lds_railsw
XVWS6 GMAXW GVAW VWL VA VMAX lds_railsw
XVWS7 GMAXW GVAW VWL VA VMAX lds_railsw

* row decoder
XDEC AR0 AR1 AR2 AR3 ROWEN WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 VA VSS lds_rowdec

* word-line drivers
XWD0 WLB0 WLENB RST WL0 VWL VA VSS lds_wldrv
XWD1 WLB1 WLENB RST WL1 VWL VA VSS lds_wldrv
XWD2 WLB2 WLENB RST WL2 VWL VA VSS lds_wldrv
XWD3 WLB3 WLENB RST WL3 VWL VA VSS lds_wldrv
XWD4 WLB4 WLENB RST WL4 VWL VA VSS lds_wldrv
XWD5 WLB5 WLENB RST WL5 VWL VA VSS lds_wldrv
XWD6 WLB6 WLENB RST WL6 VWL VA VSS lds_wldrv
XWD7 WLB7 WLENB RST WL7 VWL VA VSS lds_wldrv
XWD8 WLB8 WLENB RST WL8 VWL VA VSS lds_wldrv
XWD9 WLB9 WLENB RST WL9 VWL VA VSS lds_wldrv
XWD10 WLB10 WLENB RST WL10 VWL VA VSS lds_wldrv
XWD11 WLB11 WLENB RST WL11 VWL VA VSS lds_wldrv
XWD12 WLB12 WLENB RST WL12 VWL VA VSS lds_wldrv
XWD13 WLB13 WLENB RST WL13 VWL VA VSS lds_wldrv
XWD14 WLB14 WLENB RST WL14 VWL VA VSS lds_wldrv
XWD15 WLB15 WLENB RST WL15 VWL VA VSS lds_wldrv

* columns
XCOL0 BL0 BLB0 VMC0 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR0 Q0 VA VMAX VSS lds_column
XCOL1 BL1 BLB1 VMC1 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR1 Q1 VA VMAX VSS lds_column
XCOL2 BL2 BLB2 VMC2 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR2 Q2 VA VMAX VSS lds_column
XCOL3 BL3 BLB3 VMC3 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR3 Q3 VA VMAX VSS lds_column
XCOL4 BL4 BLB4 VMC4 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR4 Q4 VA VMAX VSS lds_column
XCOL5 BL5 BLB5 VMC5 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR5 Q5 VA VMAX VSS lds_column
XCOL6 BL6 BLB6 VMC6 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR6 Q6 VA VMAX VSS lds_column
XCOL7 BL7 BLB7 VMC7 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR7 Q7 VA VMAX VSS lds_column
XCOL8 BL8 BLB8 VMC8 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR8 Q8 VA VMAX VSS lds_column
XCOL9 BL9 BLB9 VMC9 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR9 Q9 VA VMAX VSS lds_column
XCOL10 BL10 BLB10 VMC10 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR10 Q10 VA VMAX VSS lds_column
XCOL11 BL11 BLB11 VMC11 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR11 Q11 VA VMAX VSS lds_column
XCOL12 BL12 BLB12 VMC12 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR12 Q12 VA VMAX VSS lds_column
XCOL13 BL13 BLB13 VMC13 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR13 Q13 VA VMAX VSS lds_column
XCOL14 BL14 BLB14 VMC14 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR14 Q14 VA VMAX VSS lds_column
XCOL15 BL15 BLB15 VMC15 VSS WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PRE_B WDE SAE GMAXC GVAC DR15 Q15 VA VMAX VSS lds_column

* wiring estimates
XW0 WL0 VWL VSS lds_wires
XW1 WL1 VWL VSS lds_wires
XW2 WL2 VWL VSS lds_wires
XW3 WL3 VWL VSS lds_wires
XW4 WL4 VWL VSS lds_wires
XW5 WL5 VWL VSS lds_wires
XW6 WL6 VWL VSS lds_wires
XW7 WL7 VWL VSS lds_wires
XW8 WL8 VWL VSS lds_wires
XW9 WL9 VWL VSS lds_wires
XW10 WL10 VWL VSS lds_wires
XW11 WL11 VWL VSS lds_wires
XW12 WL12 VWL VSS lds_wires
XW13 WL13 VWL VSS lds_wires
XW14 WL14 VWL VSS lds_wires
XW15 WL15 VWL VSS lds_wires
.ends
