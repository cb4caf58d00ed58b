* lds_bitcell assisted write margin

* write bias
Vvmc vmc 0 {vdd}
Vvnw vnw 0 {vmax}

* Q side first, then the bitlines swap and the QB side is written back
Vbl bl 0 pwl(0 0 2200n 0 2210n {vdd})
Vblb blb 0 pwl(0 {vdd} 2200n {vdd} 2210n 0)

* slow word-line ramps, close to a DC sweep
Vwl wl 0 pwl(0 0 2000n {vmax} 2100n {vmax} 2150n 0 2300n 0 4300n {vmax} 4400n {vmax})

xcell bl blb wl vmc vnw 0 0 lds_bitcell

* start holding Q high
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
save v(xcell.q) v(xcell.qb) v(wl) v(vnw) v(vmc)
tran 1n 4400n 0 2n

* starting state and supplies
meas tran q_start find v(xcell.q) at=1n
meas tran qb_start find v(xcell.qb) at=1n
meas tran va find v(vmc) at=1n
meas tran vm find v(vnw) at=1n

* Both flip levels start above Vmax, so a side that never flips keeps a negative margin.
let flip_q = 2 * vm
let flip_qb = 2 * vm
if q_start - qb_start > 0.5 * va
  meas tran flip_q find v(wl) when v(xcell.q)=v(xcell.qb) cross=1 from=1n to=2150n
  meas tran flip_qb find v(wl) when v(xcell.q)=v(xcell.qb) cross=1 from=2300n to=4400n
else
  echo "wm: cell did not start holding Q high"
end

* margins below the boosted word line
let wm_q = 1000 * (vm - flip_q)
let wm_qb = 1000 * (vm - flip_qb)
let wm = min(wm_q, wm_qb)
echo "wm_q_mv = $&wm_q"
echo "wm_qb_mv = $&wm_qb"
echo "wm_mv = $&wm"

* report the analysis time
rusage time
.endc
.end
