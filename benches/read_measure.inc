* read testbench measurements
.control
set num_threads=1
save clk va vmax pper ptm q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ xmac.sae xmac.wl15 xmac.wl14 xmac.wl13 xmac.wl7 xmac.wl6 xmac.bl15 xmac.blb15 xmac.bl14 xmac.blb14
+ xmac.vmc15 xmac.vwl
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

* rising clock at the macro pin, cycles 1 to 12
let tck = 0*vector(13)
let k = 1
while k < 13
  meas tran tedge when v(clk)=$&vh rise=$&k
  let tck[k] = tedge
  let k = k + 1
end

* check every bit of a word against its phase just before the next rising clock
* phase 1 is 5555 (bit c is 1 for even c), phase 0 is aaaa; unknown counts as wrong
* Q's distance from the rail of its expected level is taken at the same instants
compose chkcyc values 2 3 4 5 6 7 10 11 8 9
compose chkword values 0 1 0 1 1 1 1 0 1 1
let wrong = 0*vector(10)
let unknown_bits = 0
let q_rail_mv = 0
let k = 0
while k < 10
  let cyc = chkcyc[k]
  let ts = tck[cyc+1] - 0.1n
  let bit = 0
  while bit < 16
    meas tran qs find v(q{$&bit}) at=$&ts
    let expect = chkword[k]
    if (bit % 2) = 1
      let expect = 1 - expect
    end
    let got = -1
    if qs > 0.7*vsup
      let got = 1
    end
    if qs < 0.3*vsup
      let got = 0
    end
    if got < 0
      let unknown_bits = unknown_bits + 1
    end
    if got <> expect
      let wrong[k] = wrong[k] + 1
    end
    let dist = 1000*abs(qs - expect*vsup)
    if dist > q_rail_mv
      let q_rail_mv = dist
    end
    let bit = bit + 1
  end
  let k = k + 1
end
let errors = wrong[0] + wrong[1] + wrong[2] + wrong[3]
let hold_errors = wrong[4] + wrong[5] + wrong[8] + wrong[9]
let b2b_errors = wrong[6] + wrong[7]

* access: rising clock to Q at half Va, columns 14 and 15, on every read that changes Q
compose acccyc values 3 4 5 11
let access_ns = 0
let k = 0
while k < 4
  let cyc = acccyc[k]
  let t0 = tck[cyc]
  let tlimit = tck[cyc+1]
  foreach col 14 15
    let tq = tlimit
    meas tran tq when v(q$col)=$&vh cross=1 td=$&t0
    let acc = 1e9*(tq - t0)
    if tq >= tlimit
      let acc = 999
    end
    if acc > access_ns
      let access_ns = acc
    end
  end
  let k = k + 1
end

* split at the rise of SAE on the reads of row 15, whose neighbours hold the opposite data
let split_mv = 10000
* an SAE that does not rise within its own cycle gives no split
foreach cyc 3 5
  let t0 = tck[$cyc]
  let tlimit = tck[$cyc+1]
  let tsae = tlimit
  meas tran tsae when v(xmac.sae)=$&vh rise=1 td=$&t0
  if tsae >= tlimit
    let split_mv = 0
  else
    meas tran b15 find v(xmac.bl15) at=$&tsae
    meas tran bb15 find v(xmac.blb15) at=$&tsae
    meas tran b14 find v(xmac.bl14) at=$&tsae
    meas tran bb14 find v(xmac.blb14) at=$&tsae
    let sp = 1000*abs(b15 - bb15)
    if sp < split_mv
      let split_mv = sp
    end
    let sp = 1000*abs(b14 - bb14)
    if sp < split_mv
      let split_mv = sp
    end
  end
end

* assist rails just before the word line's 10% point, written bitlines and the interlock
* lead at it; the rails are read where the word line crosses 5%, before it has drawn charge
* from VWL between two time points
* cycle, word line and kind: 1 row 15 write, 3 and 5 row 15 read, 6 row 13 write
compose asccyc values 1 3 5 6
compose ascwrite values 1 0 0 1
let written_bl_mv = 0
let vmc_gap_mv = 0
let vwl_gap_mv = 0
let lead_ns = 1000
let k = 0
while k < 4
  let cyc = asccyc[k]
  let t0 = tck[cyc]
  let tlimit = tck[cyc+1]
  if ascwrite[k] > 0.5
    let wl10 = 0.1*target
  else
    let wl10 = 0.1*vsup
  end
  let wl05 = wl10/2
  let t10 = tlimit
  let t05 = tlimit
  if cyc = 6
    meas tran t10 when v(xmac.wl13)=$&wl10 rise=1 td=$&t0
    meas tran t05 when v(xmac.wl13)=$&wl05 rise=1 td=$&t0
  else
    meas tran t10 when v(xmac.wl15)=$&wl10 rise=1 td=$&t0
    meas tran t05 when v(xmac.wl15)=$&wl05 rise=1 td=$&t0
  end
  if t10 >= tlimit
    let vmc_gap_mv = 9999
    let vwl_gap_mv = 9999
    let lead_ns = -999
  else
    if ascwrite[k] > 0.5
      meas tran rail find v(xmac.vwl) at=$&t05
      meas tran wa find v(xmac.bl15) at=$&t10
      meas tran wb find v(xmac.blb14) at=$&t10
      if cyc = 6
        meas tran wa find v(xmac.blb15) at=$&t10
        meas tran wb find v(xmac.bl14) at=$&t10
      end
      if 1000*wa > written_bl_mv
        let written_bl_mv = 1000*wa
      end
      if 1000*wb > written_bl_mv
        let written_bl_mv = 1000*wb
      end
    else
      meas tran rail find v(xmac.vmc15) at=$&t05
    end
    let gap = 1000*abs(target - rail)
    if ascwrite[k] > 0.5
      if gap > vwl_gap_mv
        let vwl_gap_mv = gap
      end
    else
      if gap > vmc_gap_mv
        let vmc_gap_mv = gap
      end
    end

*   the rail has settled once it last entered the 30 mV band; a rail with no swing is settled at the edge
    let tset = t0
    if target - vsup > 0.03
      let band = target - 0.03

*     start the search 1 ps ahead of the last point below the band, since a search that
*     starts on that point misses its crossing
      if ascwrite[k] > 0.5
        let below = time * (v(xmac.vwl) lt band) * (time lt t10)
      else
        let below = time * (v(xmac.vmc15) lt band) * (time lt t10)
      end
      let tlow = vecmax(below) - 1p
      let tset = tlimit
      if ascwrite[k] > 0.5
        meas tran tset when v(xmac.vwl)=$&band rise=1 td=$&tlow
      else
        meas tran tset when v(xmac.vmc15)=$&band rise=1 td=$&tlow
      end
    end
    let lead = 1e9*(t10 - tset)
    if lead < lead_ns
      let lead_ns = lead
    end
  end
  let k = k + 1
end

* time above 90% of the word line's target on the writes, row 15 in cycle 1 and row 13 in cycle 6
* A word line that does not reach 90% within its cycle, or does not fall again before the end of
* the run, gives -999, so that no missing edge can read as a pulse.
let write_pulse_ns = 1000
let wl90 = 0.9*target
foreach cyc 1 6
  let t0 = tck[$cyc]
  let tlimit = tck[$cyc+1]
  let tup = tlimit
  let tdown = 0
  if $cyc = 6
    meas tran tup when v(xmac.wl13)=$&wl90 rise=1 td=$&t0
  else
    meas tran tup when v(xmac.wl15)=$&wl90 rise=1 td=$&t0
  end
  if tup >= tlimit
    let write_pulse_ns = -999
  else
    if $cyc = 6
      meas tran tdown when v(xmac.wl13)=$&wl90 fall=1 td=$&tup
    else
      meas tran tdown when v(xmac.wl15)=$&wl90 fall=1 td=$&tup
    end
    if tdown <= tup
      let write_pulse_ns = -999
    else
      let pulse = 1e9*(tdown - tup)
      if pulse < write_pulse_ns
        let write_pulse_ns = pulse
      end
    end
  end
end

echo "errors = $&errors"
echo "unknown_bits = $&unknown_bits"
echo "hold_errors = $&hold_errors"
echo "b2b_errors = $&b2b_errors"
echo "q_rail_mv = $&q_rail_mv"
echo "access_ns = $&access_ns"
echo "split_mv = $&split_mv"
echo "written_bl_mv = $&written_bl_mv"
let assist_gap_mv = vmc_gap_mv
if vwl_gap_mv > assist_gap_mv
  let assist_gap_mv = vwl_gap_mv
end
echo "vmc_gap_mv = $&vmc_gap_mv"
echo "vwl_gap_mv = $&vwl_gap_mv"
echo "assist_gap_mv = $&assist_gap_mv"
echo "lead_ns = $&lead_ns"
echo "write_pulse_ns = $&write_pulse_ns"

* report the analysis time
rusage time
.endc
