* lds_bitcell
.subckt lds_bitcell BL BLB WL VMC VNW VSSC VSS

* Junctions follow a thin-cell plan: contacted diffusion 0.30 x 0.38 um, halved where it is shared
* with the mirrored neighbour or with the other device on the same storage node.

* pull-downs
* Sources on their own rail (VSSC) so that a standby source bias can cut hold leakage, bodies on VSS.
* Near the least-leaking NMOS width (0.20 um at L 0.13 um). The extra 0.05 um keeps reads stable
* when Va reaches Vmax and the read assist is gone, for 0.08 nA more hold leakage.
XPDL Q  QB VSSC VSS sg13_lv_nmos w=0.25u l=0.13u ad=0.057p as=0.057p pd=0.48u ps=0.48u
XPDR QB Q  VSSC VSS sg13_lv_nmos w=0.25u l=0.13u ad=0.057p as=0.057p pd=0.48u ps=0.48u

* pull-ups
* minimum width and long, since PMOS off-current falls with length and a weak pull-up eases writes
XPUL Q  QB VMC VNW sg13_lv_pmos w=0.15u l=0.50u ad=0.114p as=0.057p pd=1.21u ps=0.53u
XPUR QB Q  VMC VNW sg13_lv_pmos w=0.15u l=0.50u ad=0.114p as=0.057p pd=1.21u ps=0.53u

* access devices
* least-leaking NMOS width, since the read assist makes up for the low cell ratio of 1.25
XPGL BL  WL Q  VSS sg13_lv_nmos w=0.20u l=0.13u ad=0.057p as=0.057p pd=0.48u ps=0.48u
XPGR BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u ad=0.057p as=0.057p pd=0.48u ps=0.48u
.ends
