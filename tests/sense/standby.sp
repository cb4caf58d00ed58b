lds_sense standby current
* Not a sign-off bench. It runs under signoff sim from a configuration that lists it as a bench.

* Two copies, one holding Q low and one holding Q high, each with its own supply and bitline
* sources so that their currents can be read apart. The bitline sources stand in for the
* precharge devices, which hold both bitlines at Va between reads.
VVA0  VA0  0 {vdd}
VBL0  BL0  0 {vdd}
VBLB0 BLB0 0 {vdd}
VVA1  VA1  0 {vdd}
VBL1  BL1  0 {vdd}
VBLB1 BLB1 0 {vdd}

* bench supply for the SAE driver and the Q loads
VBENCH BENCH 0 {vdd}

* SAE driver, input held low
* same sizes as in the timing deck
VSAE SAE_SRC 0 0
XDRV1P SAE_B SAE_SRC BENCH BENCH sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDRV1N SAE_B SAE_SRC 0     0     sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDRV2P SAE   SAE_B   BENCH BENCH sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDRV2N SAE   SAE_B   0     0     sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* devices under test
XDUT0 BL0 BLB0 SAE Q0 VA0 0 lds_sense
XDUT1 BL1 BLB1 SAE Q1 VA1 0 lds_sense

* Q loads
* 20 fF of wire and the input of a 1 um next buffer
XCQ0 Q0 0 cap_cmim w=3.65u l=3.65u
XBUF0P Q0_BUF Q0 BENCH BENCH sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBUF0N Q0_BUF Q0 0     0     sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCQ1 Q1 0 cap_cmim w=3.65u l=3.65u
XBUF1P Q1_BUF Q1 BENCH BENCH sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBUF1N Q1_BUF Q1 0     0     sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* held data
.ic v(q0)=0 v(q1)={vdd}

* Floating stack nodes settle over microseconds at nanoampere currents, so the average is
* taken over the last 10 us of a 50 us run.
.tran 10n 50u

.control
set num_threads=1
save v(q0) v(q1) v(va0) i(vva0) i(vbl0) i(vblb0) i(vva1) i(vbl1) i(vblb1)

echo standby: 50 us with SAE low and both bitlines at Va
run

let half = v(va0)[0] / 2
let current0 = -(i(vva0) + i(vbl0) + i(vblb0))
let current1 = -(i(vva1) + i(vbl1) + i(vblb1))
let average0 = -1
let average1 = -1
let q0_end = -1
let q1_end = -1
meas tran average0 avg current0 from=40u to=50u
meas tran average1 avg current1 from=40u to=50u
meas tran q0_end find v(q0) at=50u
meas tran q1_end find v(q1) at=50u

* A copy that lost its data has no valid standby figure.
let standby_q_low_na = 999
let standby_q_high_na = 999
if (average0 >= 0) and (q0_end >= 0) and (q0_end < half)
  let standby_q_low_na = average0 * 1e9
end
if (average1 >= 0) and (q1_end > half)
  let standby_q_high_na = average1 * 1e9
end

echo "standby_q_low_na = $&standby_q_low_na"
echo "standby_q_high_na = $&standby_q_high_na"
.endc

.end
