lds_sense timing through consecutive reads and a write
* Not a sign-off bench. It runs under signoff sim from a configuration that lists it as a bench,
* which supplies the models, the temperature and the parameters vdd and vmax.

* cycle
* 6 ns with 2.5 ns high from Va 1.0 V up, 12 ns with 7 ns high below
.param fast = {vdd >= 1.0 ? 1 : 0}
.param period = {fast ? 6n : 12n}
.param high = {fast ? 2.5n : 7n}
.param sae_delay = {fast ? 0.35n : 0.6n}
.param sae_width = {fast ? 1.5n : 2.5n}
.param edge = 0.1n
.param wl_window = {fast ? 0.4n : 1.5n}
.param start = 2n
.param t1 = {start}
.param t2 = {start + period}
.param t3 = {start + 2*period}
.param t4 = {start + 3*period}
.param stop = {start + 4*period}

* supplies
VVA   VA   0 {vdd}
VVMAX VMAX 0 {vmax}

* clock reference, drives nothing and only marks the cycles for the measures
VCLK CLK 0 PWL(0 0
+ {t1} 0 {t1+edge} {vdd} {t1+high} {vdd} {t1+high+edge} 0
+ {t2} 0 {t2+edge} {vdd} {t2+high} {vdd} {t2+high+edge} 0
+ {t3} 0 {t3+edge} {vdd} {t3+high} {vdd} {t3+high+edge} 0
+ {t4} 0 {t4+edge} {vdd} {t4+high} {vdd} {t4+high+edge} 0
+ {stop-0.3n} 0 {stop-0.3n+edge} {vdd})

* SAE on reads in cycles 1, 2 and 4, from CLK fall plus sae_delay
VSAE SAE_SRC 0 PWL(0 0
+ {t1+high+sae_delay} 0 {t1+high+sae_delay+edge} {vdd} {t1+high+sae_delay+sae_width} {vdd} {t1+high+sae_delay+sae_width+edge} 0
+ {t2+high+sae_delay} 0 {t2+high+sae_delay+edge} {vdd} {t2+high+sae_delay+sae_width} {vdd} {t2+high+sae_delay+sae_width+edge} 0
+ {t4+high+sae_delay} 0 {t4+high+sae_delay+edge} {vdd} {t4+high+sae_delay+sae_width} {vdd} {t4+high+sae_delay+sae_width+edge} 0)

* SAE driver
* The last stage is 1/16 of a 64 um driver that serves all 16 columns, and the first stage
* drives it with a fanout of two.
XDRV1P SAE_B SAE_SRC VA VA sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XDRV1N SAE_B SAE_SRC 0  0  sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XDRV2P SAE   SAE_B   VA VA sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XDRV2N SAE   SAE_B   0  0  sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* precharge stand-in
* Off from 0.2 ns after CLK rise until 0.2 ns after SAE rises, because the sense nodes must be
* isolated before the bitlines are restored. 1.5 um and a 0.5 um equalizer restore a bitline
* from ground before the next cycle.
VPRE PRE_B 0 PWL(0 0
+ {t1+0.2n} 0 {t1+0.2n+edge} {vdd} {t1+high+sae_delay+0.2n} {vdd} {t1+high+sae_delay+0.2n+edge} 0
+ {t2+0.2n} 0 {t2+0.2n+edge} {vdd} {t2+high+sae_delay+0.2n} {vdd} {t2+high+sae_delay+0.2n+edge} 0
+ {t3+0.2n} 0 {t3+0.2n+edge} {vdd} {t3+high+sae_delay+0.2n} {vdd} {t3+high+sae_delay+0.2n+edge} 0
+ {t4+0.2n} 0 {t4+0.2n+edge} {vdd} {t4+high+sae_delay+0.2n} {vdd} {t4+high+sae_delay+0.2n+edge} 0)
XPREL BL  PRE_B VA  VA sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPRER BLB PRE_B VA  VA sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XPREQ BL  PRE_B BLB VA sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* write driver stand-in
* 1 um pulls BL to ground within the high phase of cycle 3
VWDE WDE 0 PWL(0 0 {t3+0.3n} 0 {t3+0.3n+edge} {vdd} {t3+high} {vdd} {t3+high+edge} 0)
XWRL BL WDE 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* word lines
* Row A holds a 0 and is read in cycle 1. Row B holds a 1 and is read in cycles 2 and 4.
* The word line opens only wl_window before CLK falls, which brings the split at SAE down to
* about the smallest that the read path guarantees at ss, -40 C.
VWLA WLA 0 PWL(0 0 {t1+high-wl_window} 0 {t1+high-wl_window+edge} {vdd} {t1+high} {vdd} {t1+high+edge} 0)
VWLB WLB 0 PWL(0 0
+ {t2+high-wl_window} 0 {t2+high-wl_window+edge} {vdd} {t2+high} {vdd} {t2+high+edge} 0
+ {t4+high-wl_window} 0 {t4+high-wl_window+edge} {vdd} {t4+high} {vdd} {t4+high+edge} 0)

* column cells
* The cell supply is held at Vmax, its level during a read.
XCELLA BL BLB WLA VMAX VMAX 0 lds_bitcell
XCELLB BL BLB WLB VMAX VMAX 0 lds_bitcell
XCELL2 BL BLB 0 VMAX VMAX 0 lds_bitcell
XCELL3 BL BLB 0 VMAX VMAX 0 lds_bitcell
XCELL4 BL BLB 0 VMAX VMAX 0 lds_bitcell
XCELL5 BL BLB 0 VMAX VMAX 0 lds_bitcell
XCELL6 BL BLB 0 VMAX VMAX 0 lds_bitcell
XCELL7 BL BLB 0 VMAX VMAX 0 lds_bitcell
XCELL8 BL BLB 0 VMAX VMAX 0 lds_bitcell
XCELL9 BL BLB 0 VMAX VMAX 0 lds_bitcell
XCELL10 BL BLB 0 VMAX VMAX 0 lds_bitcell
XCELL11 BL BLB 0 VMAX VMAX 0 lds_bitcell
XCELL12 BL BLB 0 VMAX VMAX 0 lds_bitcell
XCELL13 BL BLB 0 VMAX VMAX 0 lds_bitcell
XCELL14 BL BLB 0 VMAX VMAX 0 lds_bitcell
XCELL15 BL BLB 0 VMAX VMAX 0 lds_bitcell

* wire load
* 22 fF of MIM, which with the 16 cells and the precharge devices makes about 25 fF a bitline
XCBL  BL  0 cap_cmim w=3.86u l=3.86u
XCBLB BLB 0 cap_cmim w=3.86u l=3.86u

* device under test
XDUT BL BLB SAE Q VA 0 lds_sense

* Q load
* 20 fF of wire and the input of a 1 um next buffer
XCQ Q 0 cap_cmim w=3.65u l=3.65u
XBUFP Q_BUF Q VA VA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XBUFN Q_BUF Q 0  0  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* initial state
* Q starts high so that the read of row A in cycle 1 has to pull it down.
.ic v(q)={vdd} v(xcella.q)=0 v(xcellb.q)={vmax}
.ic v(xcell2.q)=0 v(xcell3.q)={vmax} v(xcell4.q)=0 v(xcell5.q)={vmax} v(xcell6.q)=0 v(xcell7.q)={vmax}
.ic v(xcell8.q)=0 v(xcell9.q)={vmax} v(xcell10.q)=0 v(xcell11.q)={vmax} v(xcell12.q)=0 v(xcell13.q)={vmax}
.ic v(xcell14.q)=0 v(xcell15.q)={vmax}

.tran 10p {stop}

.control
set num_threads=1
save v(va) v(clk) v(sae) v(q) v(bl) v(blb) v(xdut.sense) v(xdut.senseb)

echo timing: four cycles, read 0, read 1, write, read 1
run

let half = v(va)[0] / 2
let va_level = v(va)[0]

* preset failing values, a failed measure keeps them
let clk2 = 0
let clk3 = 0
let clk4 = 0
let clk5 = 0
let sae1 = 0
let sae2 = 0
let sae_low = 0
let sae_high = 0
let q_fall = 0
let q_rise = 0
let split1 = -1
let split2 = -1
let s_cycle2 = 0
let sb_cycle2 = 0
let s_cycle4 = 0
let sb_cycle4 = 0
let q_min_write = 0
let q_min_read = 0

* cycle starts and SAE edges
meas tran clk2 when v(clk)=half rise=2
meas tran clk3 when v(clk)=half rise=3
meas tran clk4 when v(clk)=half rise=4
meas tran clk5 when v(clk)=half rise=5
meas tran sae1 when v(sae)=half rise=1
meas tran sae2 when v(sae)=half rise=2
let level_low = 0.1 * va_level
let level_high = 0.9 * va_level
meas tran sae_low when v(sae)=level_low rise=1
meas tran sae_high when v(sae)=level_high rise=1
let sae_rise_ns = 999
if (sae_low > 0) and (sae_high > sae_low)
  let sae_rise_ns = (sae_high - sae_low) * 1e9
end

* SAE to Q, both data
meas tran q_fall when v(q)=half fall=1
meas tran q_rise when v(q)=half rise=1
let sae_to_q_fall_ns = 999
let sae_to_q_rise_ns = 999
if (sae1 > 0) and (q_fall > sae1) and (q_fall < clk2)
  let sae_to_q_fall_ns = (q_fall - sae1) * 1e9
end
if (sae2 > 0) and (q_rise > sae2) and (q_rise < clk3)
  let sae_to_q_rise_ns = (q_rise - sae2) * 1e9
end

* bitline split at SAE
let bitline_split = v(bl) - v(blb)
meas tran split1 find bitline_split when v(sae)=half rise=1
meas tran split2 find bitline_split when v(sae)=half rise=2
let split1 = -split1
let split_mv = 1000 * split1
if split2 < split1
  let split_mv = 1000 * split2
end

* sense node levels when the next cycle starts
let read_recovery_mv = 999
let write_recovery_mv = 999
if clk4 > 0
  meas tran s_cycle2 find v(xdut.sense) when v(clk)=half rise=2
  meas tran sb_cycle2 find v(xdut.senseb) when v(clk)=half rise=2
  meas tran s_cycle4 find v(xdut.sense) when v(clk)=half rise=4
  meas tran sb_cycle4 find v(xdut.senseb) when v(clk)=half rise=4
  let read_recovery_mv = 1000 * (va_level - s_cycle2)
  if sb_cycle2 < s_cycle2
    let read_recovery_mv = 1000 * (va_level - sb_cycle2)
  end
  let write_recovery_mv = 1000 * (va_level - s_cycle4)
  if sb_cycle4 < s_cycle4
    let write_recovery_mv = 1000 * (va_level - sb_cycle4)
  end
end

* Q through the write and through a read of the same data
let write_q_droop_mv = 999
let read_q_droop_mv = 999
if (clk3 > 0) and (clk5 > clk4)
  meas tran q_min_write min v(q) from=$&clk3 to=$&clk4
  meas tran q_min_read min v(q) from=$&clk4 to=$&clk5
  let write_q_droop_mv = 1000 * (va_level - q_min_write)
  let read_q_droop_mv = 1000 * (va_level - q_min_read)
end

echo "sae_rise_ns = $&sae_rise_ns"
echo "sae_to_q_fall_ns = $&sae_to_q_fall_ns"
echo "sae_to_q_rise_ns = $&sae_to_q_rise_ns"
echo "split_mv = $&split_mv"
echo "read_recovery_mv = $&read_recovery_mv"
echo "write_recovery_mv = $&write_recovery_mv"
echo "write_q_droop_mv = $&write_q_droop_mv"
echo "read_q_droop_mv = $&read_q_droop_mv"
.endc

.end
