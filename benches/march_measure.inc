* march testbench measurements
.control
set num_threads=1
save clk ce we rstin va vmax pper ptm pwr wlany xmac.vmc0 xmac.vmc15 xmac.vwl
+ err0 err1 err2 err3 err4 err5 err6 err7 err8 err9 err10 donelev
run

* conditions back from the deck
let per = pper[0]
let vsup = va[0]
let vhi = vmax[0]
let vh = vsup/2
if ptm[0] > 0.5
  let target = vsup
else
  let target = vhi
end

* controller result at the end of the run
let last = length(time) - 1
let bit_errors = err0[last] + 2*err1[last] + 4*err2[last] + 8*err3[last] + 16*err4[last] + 32*err5[last]
+ + 64*err6[last] + 128*err7[last] + 256*err8[last] + 512*err9[last] + 1024*err10[last]
* the controller's digital done node is also a vector named done, so the level takes another name
let done_level = donelev[last]

* first access: the first rising clock with CE high after the controller's reset is released;
* CE can cross half Va in the first picoseconds of the start, before the controller drives it
meas tran trst when v(rstin)=$&vh rise=1
meas tran tce when v(ce)=$&vh rise=1 td=$&trst
meas tran tfirst when v(clk)=$&vh rise=1 td=$&tce
let tend = tfirst + 160*per

* assist rails before the 10% point of every word line: VMC of the end columns on reads, VWL
* on writes, read where the word line crosses 5%, before it has drawn charge from VWL
let misses = 0
let worst_gap = 0
let k = 0
while k < 160
  let tk = tfirst + k*per
  let tsample = tk + 0.05n
  meas tran wek find v(we) at=$&tsample
  let wl05 = 0.05*target
  if wek < vh
    let wl05 = 0.05*vsup
  end
  let tlate = tk + per - 0.1n
  let t05 = tlate
  meas tran t05 when v(wlany)=$&wl05 rise=1 td=$&tk
  if (t05 >= tlate) | (t05 < tk)
    let misses = misses + 1
  else
    if wek < vh
      meas tran vmca find v(xmac.vmc0) at=$&t05
      meas tran vmcb find v(xmac.vmc15) at=$&t05
      let gap = abs(target - vmca)
      if abs(target - vmcb) > gap
        let gap = abs(target - vmcb)
      end
    else
      meas tran vwla find v(xmac.vwl) at=$&t05
      let gap = abs(target - vwla)
    end
    if gap > worst_gap
      let worst_gap = gap
    end
    if gap > 0.03
      let misses = misses + 1
    end
  end
  let k = k + 1
end

* energy from both macro supplies over the 160 accesses
meas tran esum integ v(pwr) from=$&tfirst to=$&tend
let energy_pj = 1e12*esum/160

* A controller that has not raised done by the end of the run adds 2048, one more than its
* 11-bit error count can hold, so that the total can never read as a pass or as a count of
* failing reads. Done counts only at a clean high level, because the bridge gives 0.5 for an
* unknown output.
let done_missing = 0
if done_level < 0.75
  let done_missing = 2048
end
let errors = bit_errors + misses + done_missing
let gap_mv = 1000*worst_gap
echo "bit_errors = $&bit_errors"
echo "assist_misses = $&misses"
echo "assist_gap_mv = $&gap_mv"
echo "done = $&done_level"
echo "energy_pj = $&energy_pj"
echo "errors = $&errors"

* report the analysis time
rusage time
.endc
