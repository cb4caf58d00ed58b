lipdualsupplysram power-up testbench

.include $ROOT/cells/lds_column.sp
.include $ROOT/cells/lds_macro.sp

* Vmax ramps first and stays up; Va stays at 0 for 2 us, then ramps
* The word lines peak while Vmax rises, and a short step makes every microsecond of the wait
* costly, so the wait is no longer than the detector's hold needs to be seen.
* Limit the step to 0.5 ns. A larger step tried across the reset release failed to converge,
* and the retries started from the diverged voltages: 10 ns stopped the run at tt, 2 ns at
* sf, -40 C or ss, -40 C, and 1 ns at three -40 C crossings of the supply and passive ranges
* (see the design failures). 10 ns also missed about 10 mV of the word-line glitch as Vmax
* rises.
* KLU and a tight reltol, because with the default solver the run stopped on a solution of
* NaN during the Va ramp at ss, -40 C and sf, -40 C
.option klu reltol=1e-4
.tran 0.5n 6u 0 0.5n uic
VVMX vmax 0 pwl(0 0 1u {vmax})
VVA  va   0 pwl(0 0 3u 0 4u {vdd})

* pins held low through 1 kohm each, clock low
RCK clk 0 1k
RCE ce  0 1k
RWE we  0 1k
RTM tmp 0 1k
RAL alo 0 1k
RDL dlo 0 1k

XMAC clk ce we alo alo alo alo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo dlo tmp
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 va vmax 0 lds_macro

* every level shifter tilted towards its unsafe state: word lines high, selectors on Vmax
.ic v(xmac.xwd0.x)=50m v(xmac.xwd0.y)=0
.ic v(xmac.xwd1.x)=50m v(xmac.xwd1.y)=0
.ic v(xmac.xwd2.x)=50m v(xmac.xwd2.y)=0
.ic v(xmac.xwd3.x)=50m v(xmac.xwd3.y)=0
.ic v(xmac.xwd4.x)=50m v(xmac.xwd4.y)=0
.ic v(xmac.xwd5.x)=50m v(xmac.xwd5.y)=0
.ic v(xmac.xwd6.x)=50m v(xmac.xwd6.y)=0
.ic v(xmac.xwd7.x)=50m v(xmac.xwd7.y)=0
.ic v(xmac.xwd8.x)=50m v(xmac.xwd8.y)=0
.ic v(xmac.xwd9.x)=50m v(xmac.xwd9.y)=0
.ic v(xmac.xwd10.x)=50m v(xmac.xwd10.y)=0
.ic v(xmac.xwd11.x)=50m v(xmac.xwd11.y)=0
.ic v(xmac.xwd12.x)=50m v(xmac.xwd12.y)=0
.ic v(xmac.xwd13.x)=50m v(xmac.xwd13.y)=0
.ic v(xmac.xwd14.x)=50m v(xmac.xwd14.y)=0
.ic v(xmac.xwd15.x)=50m v(xmac.xwd15.y)=0
.ic v(xmac.xvwl.h)=50m v(xmac.xvwl.hb)=0 v(xmac.xvmc.h)=50m v(xmac.xvmc.hb)=0
.ic v(xmac.xctrl.xrdr.h)=50m v(xmac.xctrl.xrdr.hb)=0 v(xmac.xctrl.ah)=50m v(xmac.xctrl.ahb)=0
.ic v(xmac.xctrl.xdr2.x)=50m v(xmac.xctrl.xdr2.y)=0

.control
set num_threads=1
save va vmax xmac.wl0 xmac.wl1 xmac.wl2 xmac.wl3 xmac.wl4 xmac.wl5 xmac.wl6 xmac.wl7
+ xmac.wl8 xmac.wl9 xmac.wl10 xmac.wl11 xmac.wl12 xmac.wl13 xmac.wl14 xmac.wl15 i(vvmx) i(vva) xmac.rst xmac.vwl xmac.vmc0 xmac.vmc15
run

* highest word line over the whole run
let wl_max_mv = -1000
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran wlpeak max v(xmac.wl$row) from=0 to=6u
  if 1000*wlpeak > wl_max_mv
    let wl_max_mv = 1000*wlpeak
  end
end
echo "wl_max_mv = $&wl_max_mv"

* Vmax current while Va is absent, and the reset level then
meas tran ivmx avg i(vvmx) from=2u to=3u
meas tran rstlow min v(xmac.rst) from=1.5u to=3u
meas tran vmcpeak max v(xmac.vmc15) from=1.5u to=3u
let vmax_na_va_absent = -1e9*ivmx
let rst_min_mv = 1000*rstlow
let vmc_max_mv_va_absent = 1000*vmcpeak
echo "vmax_na_va_absent = $&vmax_na_va_absent"
echo "rst_min_mv = $&rst_min_mv"
echo "vmc_max_mv_va_absent = $&vmc_max_mv_va_absent"

* reset released once Va is up
meas tran rstend find v(xmac.rst) at=5.9u
let rst_end_mv = 1000*rstend
echo "rst_end_mv = $&rst_end_mv"

* report the analysis time
rusage time
.endc
.end
