* lds_ctrl
.subckt lds_ctrl CLK CE WE TM A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RST AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ ROWEN PRE_B WDE WLENB SAE RDA RDAB WBA WBAB VWL VA VMAX VSS

* clock buffers
* 23 registers load CK and CKN with about 50 fF each
XC1 CLK CK1 VA VSS lds_ctrl_inv8
XC2 CK1 CK  VA VSS lds_ctrl_inv8
XC3 CK  CKN VA VSS lds_ctrl_inv8

* access and write enables
* their masters are decoded ahead of the slaves, so that RD and WR are ready with the
* access phase, and the access phase itself takes the master of CE, which is closed and
* stable for the whole high phase, so it gates the clock with no pulse at either edge
XMCE CE CE_MB CKN CK VA VSS lds_ctrl_latch
XMWE WE WE_MB CKN CK VA VSS lds_ctrl_latch
XMC1 CE_MB CE_M VA VSS lds_ctrl_inv
XMW1 WE_MB WE_M VA VSS lds_ctrl_inv
XMRD CE_M WE_MB RD_MB VA VSS lds_ctrl_nand2
XMWR CE_M WE_M  WR_MB VA VSS lds_ctrl_nand2
XSRD RD_MB RD CK CKN VA VSS lds_ctrl_latch
XSWR WR_MB WR CK CKN VA VSS lds_ctrl_latch

* input registers
XFTM TM TM_R TM_MB CK CKN VA VSS lds_ctrl_dff
XFA0 A0 AR0 A0_MB CK CKN VA VSS lds_ctrl_dff
XFA1 A1 AR1 A1_MB CK CKN VA VSS lds_ctrl_dff
XFA2 A2 AR2 A2_MB CK CKN VA VSS lds_ctrl_dff
XFA3 A3 AR3 A3_MB CK CKN VA VSS lds_ctrl_dff
XFD0 D0 DR0 D0_MB CK CKN VA VSS lds_ctrl_dff
XFD1 D1 DR1 D1_MB CK CKN VA VSS lds_ctrl_dff
XFD2 D2 DR2 D2_MB CK CKN VA VSS lds_ctrl_dff
XFD3 D3 DR3 D3_MB CK CKN VA VSS lds_ctrl_dff
XFD4 D4 DR4 D4_MB CK CKN VA VSS lds_ctrl_dff
XFD5 D5 DR5 D5_MB CK CKN VA VSS lds_ctrl_dff
XFD6 D6 DR6 D6_MB CK CKN VA VSS lds_ctrl_dff
XFD7 D7 DR7 D7_MB CK CKN VA VSS lds_ctrl_dff
XFD8 D8 DR8 D8_MB CK CKN VA VSS lds_ctrl_dff
XFD9 D9 DR9 D9_MB CK CKN VA VSS lds_ctrl_dff
XFD10 D10 DR10 D10_MB CK CKN VA VSS lds_ctrl_dff
XFD11 D11 DR11 D11_MB CK CKN VA VSS lds_ctrl_dff
XFD12 D12 DR12 D12_MB CK CKN VA VSS lds_ctrl_dff
XFD13 D13 DR13 D13_MB CK CKN VA VSS lds_ctrl_dff
XFD14 D14 DR14 D14_MB CK CKN VA VSS lds_ctrl_dff
XFD15 D15 DR15 D15_MB CK CKN VA VSS lds_ctrl_dff

* test mode
XOT1 TM_R TM_RB VA VSS lds_ctrl_inv

* access phase
* CLK high with the access enable from the master of its register
XAC1 CK1 CE_MB ACC VA VSS lds_ctrl_nor2
XAC2 ACC ACCB VA VSS lds_ctrl_inv4

* row enable, held on a write until the written bitlines are low
* one complex gate, ROWENB = NOT(EXT AND (NOT WR OR DBLN)), with WR from its master, which
* is ready with the clock. The window, two stages after the access phase, gives the address
* slaves and the predecoder time to settle at Va 0.8 V, ss, -40 C; a row enabled ahead of
* them selected the last row for a moment, and its level shifter was still low when the
* word-line enable fell.
XRE1P ROWENB EXT  VA  VA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRE2P ROWENB WR_MB REP1 VA sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.228p pd=3.08u ps=1.58u
XRE3P REP1   DBLN VA  VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.228p as=0.408p pd=1.58u ps=3.08u
XRE1N ROWENB EXT  REN1 VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.228p pd=3.08u ps=1.58u
XRE2N REN1   WR_MB VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.228p as=0.204p pd=1.58u ps=1.88u
XRE3N REN1   DBLN VSS  VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.228p as=0.204p pd=1.58u ps=1.88u
XAC4 ROWENB ROWEN VA VSS lds_ctrl_inv8

* word-line phase
* a read's word line is the access phase, which ends with the falling clock; a write's is
* held past the falling clock by its window and ends when the replica cell has been written
XWH1 WR EXT DONELB WHOLDB VA VSS lds_ctrl_nand3
XWH2 WHOLDB WHOLD VA VSS lds_ctrl_inv
XAI1 WHOLD ACC DONELB AHINB VA VSS lds_ctrl_aoi21
XAI2 AHINB AHIN VA VSS lds_ctrl_inv

* word-line phase on Vmax
* on a read AH also falls as soon as CK1 rises, two stages after CLK falls, and ends the word
* lines through the enable gate; the loads are built as in the supply selectors
XAHN  AHB AHIN  VSS VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XAHNB AH  AHINB VSS VSS sg13_lv_nmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XAHNC AH  CK1  AHM VSS sg13_lv_nmos w=3.0u l=0.13u ad=1.02p as=0.57p pd=6.68u ps=3.38u
XAHND AHM RD   VSS VSS sg13_lv_nmos w=3.0u l=0.13u ad=0.57p as=1.02p pd=3.38u ps=6.68u
XAHP  AHA  AHB  VMAX VMAX sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
XAHI  AH   AHINB AHA VMAX sg13_lv_pmos w=0.60u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
XAHPB AHBA AH   VMAX VMAX sg13_lv_pmos w=0.40u l=0.13u ad=0.136p as=0.076p pd=1.48u ps=0.78u
XAHIB AHB  AHIN AHBA VMAX sg13_lv_pmos w=0.40u l=0.13u ad=0.076p as=0.136p pd=0.78u ps=1.48u
XAHR  AH  RST  VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* extended access window, held until the dummy word line is low and, on a read, while SAE
* is on its way from its first stage to the sense amplifiers, so that precharge never meets
* an isolation pair that is still open
XEX1 ACCB DWLN SAEOK EXT VA VSS lds_ctrl_nand3x
XEX2 SAE SAEN VA VSS lds_ctrl_inv
XEX3 SAE1 SAEN SAEOK VA VSS lds_ctrl_nand2

* precharge off for the window
XPB1 EXT PREN VA VSS lds_ctrl_inv4
XPB2 PREN PRE_B VA VSS lds_ctrl_inv8

* write drive for the window, early enough to have the written bitline low before the word
* line rises; it starts and ends with precharge, and the short overlap is harmless
* WDEB = NOT(EXT AND ((ACC AND WR_M) OR WR)): the master starts the drive with the window,
* and the slave, which is late at Va 0.8 V, only holds it once the clock has fallen
XWM2 WR_MB WR_M VA VSS lds_ctrl_inv
XWDNE WDEB EXT  WDN1 VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.342p pd=4.28u ps=2.18u
XWDNA WDN1 ACC  WDN2 VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.342p as=0.342p pd=2.18u ps=2.18u
XWDNM WDN2 WR_M VSS  VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.342p as=0.612p pd=2.18u ps=4.28u
XWDNW WDN1 WR   VSS  VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XWDPE WDEB EXT  VA   VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XWDPA WDP1 ACC  VA   VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.228p pd=3.08u ps=1.58u
XWDPM WDP1 WR_M VA   VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.228p pd=3.08u ps=1.58u
XWDPW WDEB WR   WDP1 VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.228p pd=3.08u ps=1.58u
XWD2 WDEB WDE VA VSS lds_ctrl_inv16

* assist selects
* set by the clock pin itself with the decoded masters, which are closed and stable for the
* whole high phase, and held by the window with the slaves; this takes four gates out of the
* clock-to-word-line path
XTM1 TM_MB TM_M VA VSS lds_ctrl_inv
XRM1 RD_MB TM_M RDMX VA VSS lds_ctrl_nor2s
XWM1 WR_MB TM_M WRMX VA VSS lds_ctrl_nor2s
XRA1 CLK RDMX EXT RD TM_RB RDAB VA VSS lds_ctrl_aoi23
XRA2 RDAB RDA VA VSS lds_ctrl_inv4
XWA1 CLK WRMX EXT WR TM_RB WBAB VA VSS lds_ctrl_aoi23
XWA2 WBAB WBA VA VSS lds_ctrl_inv4

* replica rail
* swings from VSS to Vmax on every access from the same gate as the assist selects, through
* the same driver as the real selectors with the same gate load; its switch and load are set
* so that its mid-swing trip lags the 30 mV settle of a column rail at Va 0.8 V, Vmax 1.32 V
XRS1 CLK CE_M EXT VA VA REPB VA VSS lds_ctrl_aoi23
XRS2 REPB REPS VA VSS lds_ctrl_inv4
XRDR REPS REPB RST GMAXR GVAR VMAX VSS lds_supsel
XRLM VMAX GMAXR VMAX VMAX sg13_lv_pmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u
XRLV VMAX GVAR  VMAX VMAX sg13_lv_pmos w=32u l=0.13u ad=10.9p as=10.9p pd=64.7u ps=64.7u
XRSW REP GMAXR VMAX VMAX sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRDN REP GMAXR VSS  VSS  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XRCAP REP VSS cap_cmim w=6u l=6u

* write-bitline replica
* a bitline's load, precharged with the columns and pulled down by a copy of their write
* stack; on a write no row is selected until it is below half of Va, and the row select
* takes four more stages, so the written bitlines are low before any word line rises,
* whatever the ratio of Va to Vmax
XWBP DBL PRE_B VA  VA  sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XWBD DBL VA    DBM VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.19p pd=2.68u ps=1.38u
XWBE DBM WDE   VSS VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.19p as=0.34p pd=1.38u ps=2.68u
XWBC DBL VSS cap_cmim w=5u l=5u
XWBS1 DBL DBLN VA VSS lds_ctrl_inv

* word-line enable on Vmax, NAND of the replica trip and the access phase
* drives 16 word-line drivers and the dummy row, about 100 fF
XRT1P TRB REP VMAX VMAX sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XRT1N TRB REP VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRT2P TR  TRB VMAX VMAX sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XRT2N TR  TRB VSS  VSS  sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XWEPA WLENB TR  VMAX VMAX sg13_lv_pmos w=3.0u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XWEPB WLENB AH  VMAX VMAX sg13_lv_pmos w=3.0u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XWENA WLENB TR  WEM  VSS  sg13_lv_nmos w=3.0u l=0.13u ad=1.02p as=0.57p pd=6.68u ps=3.38u
XWENB WEM   AH  VSS  VSS  sg13_lv_nmos w=3.0u l=0.13u ad=0.57p as=1.02p pd=3.38u ps=6.68u

* dummy row
* the same driver and load as a real row, always selected and fed from Va, so that it takes
* no charge from VWL; its fall at mid-swing, four stages ahead of precharge, marks the real
* word lines as off. Fed from VWL, with the replica cell on it, it stopped the power-up run at
* ss, -40 C and sf, -40 C with a time step too small as Va ramped.
XDR2 VSS WLENB RST DWL VA VA VSS lds_wldrv
XDRC VSS DWL VSS VSS sg13_lv_nmos w=5.8u l=0.13u ad=1.97p as=1.97p pd=12.5u ps=12.5u
XDS1 DWL DWLN VA VSS lds_ctrl_inv

* replica cell
* devices of lds_bitcell on the dummy row and the write-bitline replica, on Va as a written
* cell is, reset to RQ high while the window is shut. Its word line is at Va, so below the
* top of the Va range it flips later than a boosted cell and the write's word line is longer
* than it needs to be. The access device on the RQB side has no bitline, so a read leaves
* the cell alone; it stays for its load on RQB.
XQDL RQ  RQB VSS VSS  sg13_lv_nmos w=0.25u l=0.13u ad=0.057p as=0.057p pd=0.48u ps=0.48u
XQDR RQB RQ  VSS VSS  sg13_lv_nmos w=0.25u l=0.13u ad=0.057p as=0.057p pd=0.48u ps=0.48u
XQUL RQ  RQB VA  VMAX sg13_lv_pmos w=0.15u l=0.50u ad=0.114p as=0.057p pd=1.21u ps=0.53u
XQUR RQB RQ  VA  VMAX sg13_lv_pmos w=0.15u l=0.50u ad=0.114p as=0.057p pd=1.21u ps=0.53u
XQGL DBL DWL RQ  VSS  sg13_lv_nmos w=0.20u l=0.13u ad=0.057p as=0.057p pd=0.48u ps=0.48u
XQGR RQB DWL RQB VSS  sg13_lv_nmos w=0.20u l=0.13u ad=0.057p as=0.057p pd=0.48u ps=0.48u
XQRS RQB PREN VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* write done
* set by the replica cell, or as a backstop once the sense delay chain has seen the clock
* low, within the window; held until the window shuts
XBK1 CK CKS BACK VA VSS lds_ctrl_nor2s
XDN1 RQB EXT BACK DSETB VA VSS lds_ctrl_aoi21
XDN2 DSETB DONELB DONEL VA VSS lds_ctrl_nand2
XDN3 EXT DONEL DONELB VA VSS lds_ctrl_nand2

* sense pulse
* starts at the falling clock and lasts for the sense delay chain, so that the sense nodes
* are restored through the isolation pair before the next rising clock
XSD1 CK  SD1 VA VSS lds_ctrl_invl
XSD2 SD1 SD2 VA VSS lds_ctrl_invl
XSD3 SD2 SD3 VA VSS lds_ctrl_invl
XSD4 SD3 SD4 VA VSS lds_ctrl_invl
XSD5 SD4 SD5 VA VSS lds_ctrl_invl
XSD6 SD5 SD6 VA VSS lds_ctrl_invl
XSD7 SD6 SD7 VA VSS lds_ctrl_invl
XSD8 SD7 CKS VA VSS lds_ctrl_invl
* the read and the end of the pulse are combined ahead of the edge, so that the falling
* clock reaches SAE through three gates: the first clock inverter, one NAND and the output stage
XSA0 CKS RD SENB VA VSS lds_ctrl_nand2
XSA0I SENB SEN VA VSS lds_ctrl_inv
XSA1P SAEB CK1  VA  VA  sg13_lv_pmos w=4.0u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XSA1Q SAEB SEN  VA  VA  sg13_lv_pmos w=2.0u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XSA1N SAEB CK1  SAM VSS sg13_lv_nmos w=6.0u l=0.13u ad=2.04p as=1.14p pd=12.68u ps=6.38u
XSA1M SAM  SEN  VSS VSS sg13_lv_nmos w=6.0u l=0.13u ad=1.14p as=2.04p pd=6.38u ps=12.68u
XSA2 SAEB SAE1 VA VSS lds_ctrl_inv
* SAE carries about 15 fF in every column, 240 fF in all; the final PMOS is 0.25 um long
* because it is off in standby
XSA4P SAE SAEB VA  VA  sg13_lv_pmos w=30u l=0.25u ad=10.2p as=10.2p pd=60.7u ps=60.7u
XSA4N SAE SAEB VSS VSS sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.7u ps=16.7u
.ends


* latch, open while EN is high, with an inverted output
.subckt lds_ctrl_latch D QB EN ENB VA VSS
XT1N D  EN  S  VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT1P D  ENB S  VA  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI1P QB S VA  VA  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XI1N QB S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI2P SF QB VA  VA  sg13_lv_pmos w=0.15u l=0.18u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI2N SF QB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT2N SF ENB S  VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT2P SF EN  S  VA  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends

* rising-edge master-slave register
* the master is open while CK is low and the slave while CK is high, so the output holds
* for the whole cycle; MB is the master's inverse
.subckt lds_ctrl_dff D Q MB CK CKN VA VSS
XT1N D  CKN M  VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT1P D  CK  M  VA  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI1P MB M VA  VA  sg13_lv_pmos w=0.30u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI1N MB M VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI2P MF MB VA  VA  sg13_lv_pmos w=0.15u l=0.18u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI2N MF MB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT2N MF CK  M  VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT2P MF CKN M  VA  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT3N MB CK  S  VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT3P MB CKN S  VA  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI3P Q  S VA  VA  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XI3N Q  S VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XI4P SF Q VA  VA  sg13_lv_pmos w=0.15u l=0.18u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XI4N SF Q VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT4N SF CKN S  VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XT4P SF CK  S  VA  sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends

.subckt lds_ctrl_inv A Y VA VSS
XP Y A VA  VA  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends

* long devices for the sense delay chain
.subckt lds_ctrl_invl A Y VA VSS
XP Y A VA  VA  sg13_lv_pmos w=0.30u l=0.50u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XN Y A VSS VSS sg13_lv_nmos w=0.15u l=0.50u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends

* drivers have 0.18 um PMOS, which leak a third as much as minimum length when their
* output idles low
.subckt lds_ctrl_inv4 A Y VA VSS
XP Y A VA  VA  sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XN Y A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends

.subckt lds_ctrl_inv8 A Y VA VSS
XP Y A VA  VA  sg13_lv_pmos w=3.0u l=0.18u ad=1.02p as=1.02p pd=6.68u ps=6.68u
XN Y A VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
.ends

* drives the tails and isolation gates of 16 sense amplifiers, about 200 fF
.subckt lds_ctrl_inv16 A Y VA VSS
XP Y A VA  VA  sg13_lv_pmos w=6.0u l=0.18u ad=2.04p as=2.04p pd=12.68u ps=12.68u
XN Y A VSS VSS sg13_lv_nmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
.ends

.subckt lds_ctrl_nand2 A B Y VA VSS
XPA Y A VA  VA  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPB Y B VA  VA  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNA Y A M   VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.057p pd=1.28u ps=0.68u
XNB M B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.057p as=0.102p pd=0.68u ps=1.28u
.ends

.subckt lds_ctrl_nand3 A B C Y VA VSS
XPA Y A VA  VA  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPB Y B VA  VA  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XPC Y C VA  VA  sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNC Y C M1  VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.086p pd=1.58u ps=0.83u
XNB M1 B M2 VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.086p as=0.086p pd=0.83u ps=0.83u
XNA M2 A VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.086p as=0.153p pd=0.83u ps=1.58u
.ends

.subckt lds_ctrl_nand3x A B C Y VA VSS
XPA Y A VA  VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPB Y B VA  VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XPC Y C VA  VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XNC Y C M1  VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.612p as=0.342p pd=4.28u ps=2.18u
XNB M1 B M2 VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.342p as=0.342p pd=2.18u ps=2.18u
XNA M2 A VSS VSS sg13_lv_nmos w=1.8u l=0.13u ad=0.342p as=0.612p pd=2.18u ps=4.28u
.ends


.subckt lds_ctrl_nor2 A B Y VA VSS
XPA M A VA  VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.228p pd=3.08u ps=1.58u
XPB Y B M   VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.228p as=0.408p pd=1.58u ps=3.08u
XNA Y A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNB Y B VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends

.subckt lds_ctrl_nor2s A B Y VA VSS
XPA M A VA  VA  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
XPB Y B M   VA  sg13_lv_pmos w=0.60u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
XNA Y A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XNB Y B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
.ends

* Y = NOT((A AND B) OR (C AND D AND E)), A the fast input
.subckt lds_ctrl_aoi23 A B C D E Y VA VSS
XNA Y  A NAB VSS sg13_lv_nmos w=1.0u l=0.13u ad=0.34p as=0.19p pd=2.68u ps=1.38u
XNB NAB  B VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.228p as=0.408p pd=1.58u ps=3.08u
XNC Y  C M1  VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
XND M1 D M2  VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p as=0.114p pd=0.98u ps=0.98u
XNE M2 E VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
XPC P1 C VA  VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.408p as=0.228p pd=3.08u ps=1.58u
XPD P1 D VA  VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.228p as=0.408p pd=1.58u ps=3.08u
XPE P1 E VA  VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.228p as=0.408p pd=1.58u ps=3.08u
XPA Y  A P1  VA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
XPB Y  B P1  VA  sg13_lv_pmos w=1.2u l=0.13u ad=0.228p as=0.408p pd=1.58u ps=3.08u
.ends

* Y = NOT(A OR (B AND C))
.subckt lds_ctrl_aoi21 A B C Y VA VSS
XNA Y  A VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XNB Y  B M1  VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.153p as=0.086p pd=1.58u ps=0.83u
XNC M1 C VSS VSS sg13_lv_nmos w=0.45u l=0.13u ad=0.086p as=0.153p pd=0.83u ps=1.58u
XPB P1 B VA  VA  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
XPC P1 C VA  VA  sg13_lv_pmos w=0.60u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
XPA Y  A P1  VA  sg13_lv_pmos w=0.60u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
.ends
