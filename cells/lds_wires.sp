* lds_wires
.subckt lds_wires WL VWL VSS

* one row's wiring outside the drawn columns
* the word line from its driver to the first column, about 6 um of Metal3, and a sixteenth of
* the word-line supply's trunk along the drivers, about 0.17 fF/um on Metal2
CWL  WL  VSS 1f
CVWL VWL VSS 0.3f
.ends
