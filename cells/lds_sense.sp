* lds_sense
.subckt lds_sense BL BLB SAE Q VA VSS

* isolation pair
* The pair conducts until SAE is well above Va - |Vtp|, so the bitline precharge must not start
* before SAE is high.
* 0.5 um restores a grounded sense node from its bitline well inside the low phase
XISOL BL  SAE SENSE  VA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* matches XISOL
XISOR BLB SAE SENSEB VA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* latch pull-downs
* 0.6 um2 for about 5 mV of threshold sigma each, and 0.4 um is near the drive peak of the halo curve
XLATNL SENSE  SENSEB TAIL VSS sg13_lv_nmos w=1.5u l=0.4u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* matches XLATNL
XLATNR SENSEB SENSE  TAIL VSS sg13_lv_nmos w=1.5u l=0.4u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* latch pull-ups
* short for a quick recovery of the winning node, they conduct only once the split has grown
XLATPL SENSE  SENSEB VA VA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* matches XLATPL
XLATPR SENSEB SENSE  VA VA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* tail
* 1.5 um each, two in series because the full supply sits across the tail between reads
XTAIL1 TAIL     SAE TAIL_MID VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.3p pd=3.68u ps=3.4u
* lower half of the stack
XTAIL2 TAIL_MID SAE VSS      VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.3p as=0.51p pd=3.4u ps=3.68u

* delayed enable
* SAED falls about 0.3 ns after SAE at ss, -40 C, 0.8 V. The output stage then couples into the
* sense nodes only after the latch has regenerated, which keeps that coupling out of the offset.
* 1 um pulls SAED back up quickly, so the output stage closes with SAE
XDLYP  SAED     SAE VA       VA  sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* narrow stacked pull-down sets the delay
XDLYN1 SAED     SAE SAED_MID VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.12p pd=1.88u ps=1.6u
* lower half of the stack
XDLYN2 SAED_MID SAE VSS      VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.12p as=0.204p pd=1.6u ps=1.88u

* Q pull-up, set by a low SENSEB
* 2 um at 0.18 um charges 20 fF through the enable in time at ss, -40 C, 0.8 V, and keeps the
* gate load on the sense node moderate
XSETP SET_MID SENSEB VA      VA sg13_lv_pmos w=2u l=0.18u ad=0.4p as=0.68p pd=4.4u ps=4.68u
* enable, 0.26 um long so the stack leaks under 1.5 nA when Q is low
XSETE Q       SAED   SET_MID VA sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.4p pd=4.68u ps=4.4u

* reset drive, set by a low SENSE
* Built like the pull-up so that both sense nodes see the same load and the same internal node.
XRSTP RST_MID SENSE VA      VA  sg13_lv_pmos w=2u l=0.18u ad=0.4p as=0.68p pd=4.4u ps=4.68u
* enable, same as XSETE
XRSTE RESET   SAED  RST_MID VA  sg13_lv_pmos w=2u l=0.26u ad=0.68p as=0.4p pd=4.68u ps=4.4u
* holds RESET low between reads, small because it only fights leakage
XRSTR RESET   SAED  VSS     VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* Q pull-down
* 1.5 um pair, sized so that Q falls about as fast as it rises
XPDN Q        RESET PDN_MID VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.3p pd=3.68u ps=3.4u
* footer, stacked for leakage when Q is high
XPDE PDN_MID  SAE   VSS     VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.3p as=0.51p pd=3.4u ps=3.68u

* Q keeper, off while a read drives Q
* It must pull Q back within the low phase after the end of the sense pulse kicks it (the
* turn-off of the output stage moves Q by 10 to 25 mV at ss, -40 C). Its data device sets the
* standby leakage when Q is low, so it is 0.2 um long (about 2 nA at ff, 105 C).
XKEEPP1 Q        QB   KEEP_P   VA  sg13_lv_pmos w=1u l=0.2u ad=0.34p as=0.2p pd=2.68u ps=2.4u
* clock device of the pull-up keeper, drawn with XKEEPP1 as one strip
XKEEPP2 KEEP_P   SAE  VA       VA  sg13_lv_pmos w=1u l=0.2u ad=0.2p as=0.34p pd=2.4u ps=2.68u
* two devices on QB so that the pull-down keeper leaks as a stack
XKEEPN1 Q        QB   KEEP_N   VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.12p pd=1.88u ps=1.6u
* second device on QB
XKEEPN2 KEEP_N   QB   KEEP_NE  VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.12p as=0.12p pd=1.6u ps=1.6u
* clock device of the pull-down keeper
XKEEPN3 KEEP_NE  SAED VSS      VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.12p as=0.204p pd=1.6u ps=1.88u

* Q feedback inverter
* drives only the keeper gates, 0.26 um long for leakage
XFBP  QB     Q VA  VA  sg13_lv_pmos w=0.3u l=0.26u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* stacked for leakage
XFBN1 QB     Q QB_MID VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.06p pd=1.28u ps=1.0u
* lower half of the stack
XFBN2 QB_MID Q VSS    VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.06p as=0.102p pd=1.0u ps=1.28u
.ends
