lipdualsupplysram standby leakage testbench

.include $ROOT/cells/lds_column.sp
.include $ROOT/cells/lds_macro.sp

* stack nodes settle over microseconds at nanoampere currents, so the average is taken
* over the last 10 us of a 50 us run
.tran 10n 50u 0 1u
* The default solver serves, because the row is judged at ff, 105 C alone and the cold-corner
* slowdown of the solver does not arise there.

* supplies, measured
VVA  va   0 {vdd}
VVMX vmax 0 {vmax}

* standby entry
.include $ROOT/benches/standby_entry.inc

XMAC clk ce we alo alo alo alo dhi dlo dhi dlo dhi dlo dhi dlo dhi dlo dhi dlo dhi dlo dhi dlo tmp
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 va vmax 0 lds_macro

* checkerboard
.include $ROOT/benches/leak_preset.inc

* lone cells for the cell-only figure, one of each state, on their own sources
VCVA cva 0 {vdd}
VCMC cmc 0 {vdd}
VCNW cnw 0 {vmax}
VCWL cwl 0 0
XCEL1 cva cva cwl cmc cnw 0 0 lds_bitcell
XCEL0 cva cva cwl cmc cnw 0 0 lds_bitcell
.ic v(xcel1.q)={vdd} v(xcel1.qb)=0 v(xcel0.q)=0 v(xcel0.qb)={vdd}

.control
set num_threads=1
save va vmax cva cmc cnw i(vva) i(vvmx) i(vcva) i(vcmc) i(vcnw) i(vcwl)
+ xmac.xcol0.xc0_q xmac.xcol1.xc0_q xmac.xcol0.xc1_q xmac.xcol1.xc1_q xmac.xcol15.xc15_q xcel1.q xcel0.q
run

* data still in place: rows alternate aaaa and 5555
let vsup = va[0]
let data_errors = 0
meas tran c00 find v(xmac.xcol0.xc0_q) at=49u
meas tran c10 find v(xmac.xcol1.xc0_q) at=49u
meas tran c01 find v(xmac.xcol0.xc1_q) at=49u
meas tran c11 find v(xmac.xcol1.xc1_q) at=49u
meas tran cff find v(xmac.xcol15.xc15_q) at=49u
meas tran lone1 find v(xcel1.q) at=49u
meas tran lone0 find v(xcel0.q) at=49u
if c00 > 0.3*vsup
  let data_errors = data_errors + 1
end
if c10 < 0.7*vsup
  let data_errors = data_errors + 1
end
if c01 < 0.7*vsup
  let data_errors = data_errors + 1
end
if c11 > 0.3*vsup
  let data_errors = data_errors + 1
end
if cff > 0.3*vsup
  let data_errors = data_errors + 1
end
if lone1 < 0.7*vsup
  let data_errors = data_errors + 1
end
if lone0 > 0.3*vsup
  let data_errors = data_errors + 1
end
echo "data_errors = $&data_errors"

* currents averaged once the stack nodes have settled
meas tran iva avg i(vva) from=40u to=50u
meas tran ivmx avg i(vvmx) from=40u to=50u
meas tran icva avg i(vcva) from=40u to=50u
meas tran icmc avg i(vcmc) from=40u to=50u
meas tran icnw avg i(vcnw) from=40u to=50u
meas tran icwl avg i(vcwl) from=40u to=50u
let macro_na = -1e9*(iva + ivmx)
let va_na = -1e9*iva
let vmax_na = -1e9*ivmx
let per_bit_na = macro_na/256
let cell_na = -1e9*(icva + icmc + icnw + icwl)/2
let periphery_na = macro_na - 256*cell_na
let periphery_per_bit_na = periphery_na/256
echo "per_bit_na = $&per_bit_na"
echo "macro_na = $&macro_na"
echo "macro_va_na = $&va_na"
echo "macro_vmax_na = $&vmax_na"
echo "cell_na = $&cell_na"
echo "periphery_na = $&periphery_na"
echo "periphery_per_bit_na = $&periphery_per_bit_na"

* report the analysis time
rusage time
.endc
.end
