* wake testbench measurements
.control
set num_threads=1
save clk va vmax ptm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ xmac.wl5 xmac.wl10 xmac.vmc0 xmac.vwl xmac.bl0 xmac.blb1
run

let vsup = va[0]
let vhi = vmax[0]
let vh = vsup/2
if ptm[0] > 0.5
  let target = vsup
else
  let target = vhi
end

* rising clocks at the macro pin
let tck = 0*vector(6)
let k = 1
while k < 6
  let tedge = -1
  meas tran tedge when v(clk)=$&vh rise=$&k
  let tck[k] = tedge
  let k = k + 1
end
let tend = tck[5] + tck[4] - tck[3]

* standby level of the word-line supply, just before the wake
let tsb_end = tck[3] - 1n
let vwl_sb = 9.999
meas tran vwl_sb find v(xmac.vwl) at=$&tsb_end
let vwl_standby_mv = 1000*vwl_sb

* both reads, every bit, just before the next rising clock; unknown or unmeasured counts as wrong
* the read of row 5 must give 5555 (bit c is 1 for even c), the read of row 10 aaaa
let errors = 0
foreach cyc 3 5
  if $cyc = 3
    let ts = tck[4] - 0.1n
    let even = 1
  else
    let ts = tend - 0.1n
    let even = 0
  end
  let bit = 0
  while bit < 16
    let qs = vh
    meas tran qs find v(q{$&bit}) at=$&ts
    let expect = even
    if (bit % 2) = 1
      let expect = 1 - even
    end
    let got = -1
    if qs > 0.7*vsup
      let got = 1
    end
    if qs < 0.3*vsup
      let got = 0
    end
    if got <> expect
      let errors = errors + 1
    end
    let bit = bit + 1
  end
end

* first read after standby: cell supply at the word line's 5% point, before the word line has
* drawn charge; a word line that never rises gives a failing gap
let t3 = tck[3]
let t4 = tck[4]
let t5 = tck[5]
let wl05 = 0.05*vsup
let t05 = t4
meas tran t05 when v(xmac.wl5)=$&wl05 rise=1 td=$&t3
let read_gap_mv = 9999
let rail = 9.999
if t05 < t4
  meas tran rail find v(xmac.vmc0) at=$&t05
  let read_gap_mv = 1000*abs(target - rail)
end

* first write after standby: word-line supply at 5% and the written bitlines at 10% of the swing
let wl10 = 0.1*target
let wl05 = wl10/2
let t05 = t5
let t10 = t5
meas tran t05 when v(xmac.wl10)=$&wl05 rise=1 td=$&t4
meas tran t10 when v(xmac.wl10)=$&wl10 rise=1 td=$&t4
let write_gap_mv = 9999
let written_bl_mv = 9999
let rail = 9.999
let wa = 9.999
let wb = 9.999
if t10 < t5
  meas tran rail find v(xmac.vwl) at=$&t05
  let write_gap_mv = 1000*abs(target - rail)
  meas tran wa find v(xmac.bl0) at=$&t10
  meas tran wb find v(xmac.blb1) at=$&t10
  let written_bl_mv = 1000*wa
  if 1000*wb > written_bl_mv
    let written_bl_mv = 1000*wb
  end
end
let assist_gap_mv = read_gap_mv
if write_gap_mv > assist_gap_mv
  let assist_gap_mv = write_gap_mv
end

echo "errors = $&errors"
echo "vwl_standby_mv = $&vwl_standby_mv"
echo "read_gap_mv = $&read_gap_mv"
echo "write_gap_mv = $&write_gap_mv"
echo "assist_gap_mv = $&assist_gap_mv"
echo "written_bl_mv = $&written_bl_mv"

* report the analysis time
rusage time
.endc
