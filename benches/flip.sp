* lds_bitcell write flip time at 90% of Vmax

.options klu

.param wl90 = {0.9*vmax}
.param width = 15n

* write bias, bitline at 0
Vvmc vmc 0 {vdd}
Vvnw vnw 0 {vmax}

* Q side first, then the bitlines swap and the QB side is written back
Vbl bl 0 pwl(0 0 20n 0 20.01n {vdd})
Vblb blb 0 pwl(0 {vdd} 20n {vdd} 20.01n 0)

* word line at 90% of Vmax for width on each side, 10 ps edges
Vwl wl 0 pwl(0 0 1n 0 1.01n {wl90} {1.01n+width} {wl90} {1.02n+width} 0
+ 30n 0 30.01n {wl90} {30.01n+width} {wl90} {30.02n+width} 0)

xcell bl blb wl vmc vnw 0 0 lds_bitcell

* start holding Q high
.ic v(xcell.q)={vdd} v(xcell.qb)=0

.control
set num_threads=1
save v(xcell.q) v(xcell.qb) v(wl) v(vmc)

* long word line: time from 90% of Vmax to the crossing of Q and QB, and to a full swing
tran 2p 50n
meas tran va find v(vmc) at=0.5n
meas tran q_start find v(xcell.q) at=0.5n
meas tran qb_start find v(xcell.qb) at=0.5n
let tq = 1
let tqb = 1
let tq_low = 1
let tq_high = 1
let tqb_low = 1
let tqb_high = 1
let low = 0.1*va
let high = 0.9*va
if q_start - qb_start > 0.5*va
  meas tran tq when v(xcell.q)=v(xcell.qb) cross=1 from=1n to=20n
  meas tran tqb when v(xcell.q)=v(xcell.qb) cross=1 from=30n to=50n
  meas tran tq_low when v(xcell.q)=$&low fall=1 from=1n to=20n
  meas tran tq_high when v(xcell.qb)=$&high rise=1 from=1n to=20n
  meas tran tqb_low when v(xcell.qb)=$&low fall=1 from=30n to=50n
  meas tran tqb_high when v(xcell.q)=$&high rise=1 from=30n to=50n
else
  echo "flip: cell did not start holding Q high"
end

* a side that never crossed keeps 1 s, so it reads as a failure
let cross_q_ns = 1e9*(tq - 1.01n)
let cross_qb_ns = 1e9*(tqb - 30.01n)
let cross_ns = max(cross_q_ns, cross_qb_ns)
let full_q_ns = 1e9*(max(tq_low, tq_high) - 1.01n)
let full_qb_ns = 1e9*(max(tqb_low, tqb_high) - 30.01n)
let full_ns = max(full_q_ns, full_qb_ns)
echo "cross_q_ns = $&cross_q_ns"
echo "cross_qb_ns = $&cross_qb_ns"
echo "cross_ns = $&cross_ns"
echo "full_ns = $&full_ns"

* shortest pulse at 90% of Vmax that leaves both sides written, by bisection
* Every tran makes a new plot, so the search keeps its state in the const plot and takes each
* run's levels across as strings. A pulse that never writes both sides leaves 999.
let long_start = 4*cross_ns
set long_start = "$&long_start"
set low_level = "$&low"
set high_level = "$&high"
setplot const
let low = $low_level
let high = $high_level
let short = 0
let long = $long_start
let written = 0
let step = 0
while step < 12
  let mid = (short + long)/2
  let width_s = mid*1e-9
  alterparam width = $&width_s
  reset
  tran 2p 50n
  meas tran q_side find v(xcell.q) at=29n
  meas tran qb_side find v(xcell.qb) at=29n
  meas tran q_end find v(xcell.q) at=49.9n
  meas tran qb_end find v(xcell.qb) at=49.9n
  set q_side = "$&q_side"
  set qb_side = "$&qb_side"
  set q_end = "$&q_end"
  set qb_end = "$&qb_end"
  setplot const
  if ($q_side < low) & ($qb_side > high) & ($q_end > high) & ($qb_end < low)
    let long = mid
    let written = 1
  else
    let short = mid
  end
  let step = step + 1
end
let min_pulse_ns = long
if written < 0.5
  let min_pulse_ns = 999
end
echo "min_pulse_ns = $&min_pulse_ns"

* report the analysis time
rusage time
.endc
.end
