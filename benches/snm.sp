* lds_bitcell assisted read static noise margin

* read bias
Vvmc vmc 0 {vmax}
Vvnw vnw 0 {vmax}
Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}

xcell bl blb wl vmc vnw 0 0 lds_bitcell

* node forcing
* Each storage node is forced through a resistor that is switched between 1 ohm and 1e12 ohm
* by alter, so both curves come from the same instance and mismatch sample.
Vsweep sweep 0 0
Efq fq 0 sweep 0 {vmax}
Rfq fq xcell.q 1
Efqb fqb 0 sweep 0 {vmax}
Rfqb fqb xcell.qb 1e12

.control
set num_threads=1
set wr_singlescale
save v(xcell.q) v(xcell.qb) i(vbl)

* force Q, then QB
dc vsweep 0 1 0.002
alter rfq resistance=1e12
alter rfqb resistance=1
dc vsweep 0 1 0.002

* write both curves for the post script, only if both sweeps are complete
let points_q = length(dc1.v(xcell.q))
let points_qb = length(dc2.v(xcell.q))
if (points_q <> 501) | (points_qb <> 501)
  echo "snm: incomplete sweep"
  quit 1
end
wrdata snm_curves.dat dc1.v(xcell.q) dc1.v(xcell.qb) dc2.v(xcell.q) dc2.v(xcell.qb)

* read current at the end of the QB sweep, with Q at its disturbed low level
setplot dc2
let ibl = i(vbl)
let last = length(ibl) - 1
let read_ua = -1e6 * ibl[last]
echo "cell_read_ua = $&read_ua"

* report the analysis time
rusage time
.endc
.end
