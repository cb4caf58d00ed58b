* lds_wldrv
.subckt lds_wldrv WLB WLENB RST WL VWL VA VSS

* select on Va
XIP SELV WLB VA  VA  sg13_lv_pmos w=0.30u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIN SELV WLB VSS VSS sg13_lv_nmos w=0.20u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

* level shifter to VWL
* long, narrow cross-coupled loads, so that the pull-downs with Va 0.7 V on their gates still
* flip them at ss, -40 C with VWL at 1.32 V; Y's pull-down is the wider, since the selected row
* on a write waits for it
XLNX X WLB  VSS VSS sg13_lv_nmos w=0.40u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XLNY Y SELV VSS VSS sg13_lv_nmos w=0.80u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u
XLPX X Y    VWL VWL sg13_lv_pmos w=0.15u l=0.50u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XLPY Y X    VWL VWL sg13_lv_pmos w=0.15u l=0.50u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* deselect pull-up
* fully on once the row is deselected, so that Y is back up within the low phase; while the
* row is selected its gate sits at Va, and only a boosted VWL leaves it slightly on
XAPY Y SELV VWL VWL sg13_lv_pmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* local decoupling of VWL
* the selected driver's select and enable PMOS take their gate and channel charge from VWL
* before its word line moves; sixteen of these and eight switch pairs hold the dip to 18.2 mV
* at ff, 105 C, Va = Vmax = 1.08 V, where 4 um by 4 um and four pairs left 34.5 mV (read bench,
* noassist_rails); a MIM capacitor, since a MOS gate of the same value leaks 5 nA at 105 C
XDC  VWL VSS cap_cmim w=4u l=8u

* reset while Va is absent
XRX  X  RST VSS VSS sg13_lv_nmos w=0.30u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XRWL WL RST VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* word-line driver, NOR of the row select and the enable
* the select PMOS sits on VWL, so the fifteen deselected rows hang no charge on VWL when the
* enable falls; two 2.4 um PMOS in series lift about 15 fF of word line in 0.4 ns at ss,
* -40 C, and leak nothing in standby, when both are off
XDPS WM Y     VWL VWL sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.456p pd=5.48u ps=2.78u
XDPE WL WLENB WM  VWL sg13_lv_pmos w=2.4u l=0.13u ad=0.456p as=0.816p pd=2.78u ps=5.48u
XDNS WL Y     VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XDNE WL WLENB VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
.ends
