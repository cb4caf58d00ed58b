* lds_bitcell hold leakage

* hold bias, one set of sources for each data state
Vwl wl 0 0
Vmc1 vmc1 0 {vdd}
Vnw1 vnw1 0 {vmax}
Vbl1 bl1 0 {vdd}
Vblb1 blb1 0 {vdd}
Vmc0 vmc0 0 {vdd}
Vnw0 vnw0 0 {vmax}
Vbl0 bl0 0 {vdd}
Vblb0 blb0 0 {vdd}

xone bl1 blb1 wl vmc1 vnw1 0 0 lds_bitcell
xzero bl0 blb0 wl vmc0 vnw0 0 0 lds_bitcell

* data states
.ic v(xone.q)={vdd} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vdd}

.control
set num_threads=1
save v(xone.q) v(xone.qb) v(xzero.q) v(xzero.qb) v(vmc1)
save i(vmc1) i(vnw1) i(vbl1) i(vblb1) i(vmc0) i(vnw0) i(vbl0) i(vblb0)
tran 0.1n 200n

* check both cells still hold their data
meas tran va find v(vmc1) at=200n
meas tran one_q find v(xone.q) at=200n
meas tran one_qb find v(xone.qb) at=200n
meas tran zero_q find v(xzero.q) at=200n
meas tran zero_qb find v(xzero.qb) at=200n
if (one_q - one_qb < 0.9 * va) | (zero_qb - zero_q < 0.9 * va)
  echo "cellleak: a cell lost its data"
  quit 1
end

* supply currents averaged over the second half
meas tran i_vmc1 avg i(vmc1) from=100n to=200n
meas tran i_vnw1 avg i(vnw1) from=100n to=200n
meas tran i_bl1 avg i(vbl1) from=100n to=200n
meas tran i_blb1 avg i(vblb1) from=100n to=200n
meas tran i_vmc0 avg i(vmc0) from=100n to=200n
meas tran i_vnw0 avg i(vnw0) from=100n to=200n
meas tran i_bl0 avg i(vbl0) from=100n to=200n
meas tran i_blb0 avg i(vblb0) from=100n to=200n

* source currents are negative when they feed the cell
let one_na = -1e9 * (i_vmc1 + i_vnw1 + i_bl1 + i_blb1)
let zero_na = -1e9 * (i_vmc0 + i_vnw0 + i_bl0 + i_blb0)
let vmc_na = -0.5e9 * (i_vmc1 + i_vmc0)
let vnw_na = -0.5e9 * (i_vnw1 + i_vnw0)
let bl_na = -0.5e9 * (i_bl1 + i_bl0)
let blb_na = -0.5e9 * (i_blb1 + i_blb0)
let leak_na = 0.5 * (one_na + zero_na)
echo "cell_leak_one_na = $&one_na"
echo "cell_leak_zero_na = $&zero_na"
echo "cell_leak_vmc_na = $&vmc_na"
echo "cell_leak_vnw_na = $&vnw_na"
echo "cell_leak_bl_na = $&bl_na"
echo "cell_leak_blb_na = $&blb_na"
echo "cell_leak_na = $&leak_na"

* report the analysis time
rusage time
.endc
.end
