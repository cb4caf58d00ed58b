* lds_wires
.subckt lds_wires BL BLB VMC WL VWL GMAX GVA VSS

* one column's and one row's wiring
* estimates against VSS, coupling included, from about 0.17 fF/um on Metal2 and 0.15 fF/um
* on Metal1; each instance carries a sixteenth of the word-line supply's trunk and of the
* switch gate lines that cross the columns
CBL  BL  VSS 10f
CBLB BLB VSS 10f
CVMC VMC VSS 7f
CWL  WL  VSS 6f
CVWL VWL VSS 0.3f
CGM  GMAX VSS 0.4f
CGV  GVA VSS 0.4f
.ends
