* stand-in macro
.subckt lds_macro CLK VA VMAX VSS

* spare buffer on Va, which belongs to no block
XSPARE CLK CLKS VA VSS lds_spare
.ends
