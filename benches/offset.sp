lds_sense offset search

* input difference V(BL) - V(BLB), set by the search
.param dv=0

* supplies
VVA   VA   0 {vdd}
VVMAX VMAX 0 {vmax}

* bitline drive
* Each source sits behind about 2 kOhm of kit poly, and the lower bitline is pulled down by |dv|
* over 0.5 ns before SAE rises.
VBL  BL_SRC  0 PWL(0 {vdd} 0.5n {vdd} 1n {vdd-max(-dv,0)})
VBLB BLB_SRC 0 PWL(0 {vdd} 0.5n {vdd} 1n {vdd-max(dv,0)})
XRBL  BL_SRC  BL  0 rppd w=0.5u l=3.8u
XRBLB BLB_SRC BLB 0 rppd w=0.5u l=3.8u

* column cell
* One cell of the column with its word line low and its supply at Vmax, as during a read.
* The other 15 cells add under 3 fF and are left in the MIM below.
XCELL BL BLB 0 VMAX VMAX 0 0 lds_bitcell

* bitline load
* 25 fF of MIM for the cells, 60 um of Metal2 and the precharge devices
XCBL  BL  0 cap_cmim w=4.08u l=4.08u
XCBLB BLB 0 cap_cmim w=4.08u l=4.08u

* SAE driver
* The last stage is 1/16 of a 64 um driver that serves all 16 columns, and the first stage
* drives it with a fanout of two.
VSAE SAE_SRC 0 PWL(0 0 2n 0 2.05n {vdd})
XDRV1P SAE_B SAE_SRC VA VA sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDRV1N SAE_B SAE_SRC 0  0  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDRV2P SAE   SAE_B   VA VA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDRV2N SAE   SAE_B   0  0  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* device under test
XDUT BL BLB SAE Q VA 0 lds_sense

* Q load
* 20 fF of wire and the input of a 1 um next buffer
XCQ Q 0 cap_cmim w=3.65u l=3.65u
XBUFP Q_BUF Q VA VA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBUFN Q_BUF Q 0  0  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Q starts low in every trial so that all trials see the same output history. A trial that
* starts from Q high flips about 4 mV higher at tt.
.ic v(q)=0 v(xcell.q)=0

.control
set num_threads=1
save v(q) v(va)

* bracket in volts
setplot const
let bracket_low = -0.15
let bracket_high = 0.15

* check the ends of the bracket
* Each trial runs 8 ns past SAE. Near the flip point the latch takes several ns to resolve at
* ss, -40 C, 0.8 V, and a trial that has not resolved counts as Q low.
echo offset search: checking the bracket ends
alterparam dv = -0.15
reset
tran 10p 10n
let q_end = v(q)[length(v(q)) - 1]
let half = v(va)[0] / 2
set trial_plot = $curplot
setplot const
let q_low_end = {$trial_plot}.q_end
let threshold = {$trial_plot}.half
destroy $trial_plot

alterparam dv = 0.15
reset
tran 10p 10n
let q_end = v(q)[length(v(q)) - 1]
set trial_plot = $curplot
setplot const
let q_high_end = {$trial_plot}.q_end
destroy $trial_plot

* halve the bracket ten times, to about 0.3 mV
let offset_mv = 999
if (q_low_end < threshold) and (q_high_end > threshold)
  repeat 10
    setplot const
    let middle = (bracket_low + bracket_high) / 2
    alterparam dv = $&middle
    reset
    tran 10p 10n
    let q_end = v(q)[length(v(q)) - 1]
    set trial_plot = $curplot
    setplot const
    let q_middle = {$trial_plot}.q_end
    destroy $trial_plot
    if q_middle > threshold
      let bracket_high = middle
    else
      let bracket_low = middle
    end
    echo offset search: bracket $&bracket_low to $&bracket_high V
  end
  let offset_mv = 1000 * (bracket_low + bracket_high) / 2
else
  echo offset search: no flip between -150 mV and +150 mV
end

echo "offset_mv = $&offset_mv"

* report the analysis time
rusage time
.endc

.end
