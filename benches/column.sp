lds_column bitline split on a read

.param tedge=100p
.param twl=2n
.tran 20p 5n 0 20p uic

* supplies
VVA  va   0 {vdd}
VVMX vmax 0 {vmax}

* control edges
* Va-level controls come from kit buffers on Va and the rail-switch gates from buffers on
* Vmax, as in the macro's periphery.
VPRE prein 0 pwl(0 0 1n 0 {1n+tedge} {vdd})
VSAE saein 0 pwl(0 0 {twl+1n} 0 {twl+1n+tedge} {vdd})
VWL  wlin  0 pwl(0 0 {twl} 0 {twl+tedge} {vdd})
VGMX gmxin 0 pwl(0 {vmax} 1n {vmax} {1n+tedge} 0)
VGVA gvain 0 pwl(0 0 1n 0 {1n+tedge} {vmax})
XBPRE pre_b prein va   0 sg13g2_buf_4
XBSAE sae   saein va   0 sg13g2_buf_4
XBWL  wl15  wlin  va   0 sg13g2_buf_4
XBGMX gmax  gmxin vmax 0 sg13g2_buf_4
XBGVA gva   gvain vmax 0 sg13g2_buf_4

* slice
* Row 15 holds a 0 and is read; the 15 other cells hold a 1, so that their access devices
* leak from the other bitline and shrink the split.
XDUT bl blb vmc 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 pre_b 0 sae gmax gva 0 q va vmax 0 lds_column

* Q load
XCQ q 0 cap_cmim w=3.65u l=3.65u

* cell data
.ic v(xdut.xc15.q)=0 v(xdut.xc15.qb)={vdd}
.ic v(xdut.xc0.q)={vdd} v(xdut.xc0.qb)=0 v(xdut.xc1.q)={vdd} v(xdut.xc1.qb)=0
.ic v(xdut.xc2.q)={vdd} v(xdut.xc2.qb)=0 v(xdut.xc3.q)={vdd} v(xdut.xc3.qb)=0
.ic v(xdut.xc4.q)={vdd} v(xdut.xc4.qb)=0 v(xdut.xc5.q)={vdd} v(xdut.xc5.qb)=0
.ic v(xdut.xc6.q)={vdd} v(xdut.xc6.qb)=0 v(xdut.xc7.q)={vdd} v(xdut.xc7.qb)=0
.ic v(xdut.xc8.q)={vdd} v(xdut.xc8.qb)=0 v(xdut.xc9.q)={vdd} v(xdut.xc9.qb)=0
.ic v(xdut.xc10.q)={vdd} v(xdut.xc10.qb)=0 v(xdut.xc11.q)={vdd} v(xdut.xc11.qb)=0
.ic v(xdut.xc12.q)={vdd} v(xdut.xc12.qb)=0 v(xdut.xc13.q)={vdd} v(xdut.xc13.qb)=0
.ic v(xdut.xc14.q)={vdd} v(xdut.xc14.qb)=0
.ic v(bl)={vdd} v(blb)={vdd} v(vmc)={vdd} v(q)=0

.control
set num_threads=1
save wl15 bl blb vmc q va
run

* split 1 ns after the word line's half-Va point
let vh = va[0]/2
let split_mv = 0
let twl = 10
meas tran twl when v(wl15)=$&vh rise=1 td=1.5n
if twl < 4n
  let tsplit = twl + 1n
  meas tran vbl find v(bl) at=$&tsplit
  meas tran vblb find v(blb) at=$&tsplit
  let split_mv = 1000*(vblb - vbl)
  meas tran vcell find v(vmc) at=$&tsplit
  let vmc_mv = 1000*vcell
  echo "vmc_mv = $&vmc_mv"
end
echo "split_mv = $&split_mv"

* report the analysis time
rusage time
.endc
.end
