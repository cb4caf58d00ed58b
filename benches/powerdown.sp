lipdualsupplysram power-down testbench

.include $ROOT/cells/lds_column.sp
.include $ROOT/cells/lds_macro.sp

* both supplies up, then Va ramps down first and stays at 0 for 2 us, then Vmax ramps down
* Limit the step to 1 ns, as in the power-up bench. With 10 ns the run stopped with a time
* step too small at ss, -40 C while the preset start settled.
.tran 1n 6u 0 1n uic
* Keep the default solver. It is not slowed by the cold corner here: the run at ss, -40 C took
* 382 s of analysis time against 370 s at tt (CI run of commit 563075d).
VVMX vmax 0 pwl(0 {vmax} 4u {vmax} 5u 0)
VVA  va   0 pwl(0 {vdd} 1u {vdd} 2u 0)

* pins held low through 1 kohm each, clock low
RCK clk 0 1k
RCE ce  0 1k
RWE we  0 1k
RTM tmp 0 1k
RAL alo 0 1k
RDL dlo 0 1k

XMAC clk ce we alo alo alo alo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo tmp
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 va vmax 0 lds_macro

* powered start with defined data, which skips the operating point
.include $ROOT/benches/leak_preset.inc
.include $ROOT/benches/start.inc

.control
set num_threads=1
save va vmax xmac.wl0 xmac.wl1 xmac.wl2 xmac.wl3 xmac.wl4 xmac.wl5 xmac.wl6 xmac.wl7
+ xmac.wl8 xmac.wl9 xmac.wl10 xmac.wl11 xmac.wl12 xmac.wl13 xmac.wl14 xmac.wl15 i(vvmx) xmac.rst xmac.vmc15
run

* highest word line from 0.1 us, 0.9 us before Va starts down, to the end
* The first time point of the uic start is left out: there the extracted column's coupling
* capacitors share the preset nodes' charge with the word lines (up to 153 mV at tt), which
* settle within 5 ns and are no state of the macro.
let wl_max_mv = -1000
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran wlpeak max v(xmac.wl$row) from=0.1u to=6u
  if 1000*wlpeak > wl_max_mv
    let wl_max_mv = 1000*wlpeak
  end
end
echo "wl_max_mv = $&wl_max_mv"

* Vmax current and reset while Va is absent
meas tran ivmx avg i(vvmx) from=2.5u to=4u
meas tran rstlow min v(xmac.rst) from=2.5u to=4u
meas tran vmcpeak max v(xmac.vmc15) from=2.5u to=4u
let vmax_na_va_absent = -1e9*ivmx
let rst_min_mv = 1000*rstlow
let vmc_max_mv_va_absent = 1000*vmcpeak
echo "vmax_na_va_absent = $&vmax_na_va_absent"
echo "rst_min_mv = $&rst_min_mv"
echo "vmc_max_mv_va_absent = $&vmc_max_mv_va_absent"

* report the analysis time
rusage time
.endc
.end
