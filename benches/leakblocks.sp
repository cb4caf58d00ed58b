lipdualsupplysram standby leakage by block

.include $ROOT/build/leakblocks.inc

* same run as the leak bench, one pair of supplies for each block
.tran 10n 50u 0 1u
* The default solver serves, as in the leak bench, because the split is taken at ff, 105 C.

* block supplies
VACT va_ctrl    0 {vdd}
VMCT vmax_ctrl  0 {vmax}
VAVD va_vadet   0 {vdd}
VMVD vmax_vadet 0 {vmax}
VMSS vmax_supsel 0 {vmax}
VAVS va_vwlsw   0 {vdd}
VMVS vmax_vwlsw 0 {vmax}
VADC va_rowdec  0 {vdd}
VAWD va_wldrv   0 {vdd}
VASW va_sw      0 {vdd}
VMSW vmax_sw    0 {vmax}
VAPW va_pw      0 {vdd}
VASA va_sa      0 {vdd}
VMCL vmax_cell  0 {vmax}

* standby entry
.include $ROOT/benches/standby_entry.inc

XMAC clk ce we alo alo alo alo dhi dlo dhi dlo dhi dlo dhi dlo dhi dlo dhi dlo dhi dlo dhi dlo tmp
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ va_ctrl vmax_ctrl va_vadet vmax_vadet vmax_supsel va_vwlsw vmax_vwlsw va_rowdec va_wldrv
+ va_sw vmax_sw va_pw va_sa vmax_cell 0 lds_macro_split

* checkerboard
.include $ROOT/benches/leak_preset.inc

.control
set num_threads=1
save i(vact) i(vmct) i(vavd) i(vmvd) i(vmss) i(vavs) i(vmvs) i(vadc) i(vawd) i(vasw) i(vmsw) i(vapw) i(vasa) i(vmcl)
+ i(v.xmac.vtvwl) i(v.xmac.vtvwd)
let col = 0
while col < 16
  save i(v.xmac.xcol{$&col}.vtbl) i(v.xmac.xcol{$&col}.vtblb) i(v.xmac.xcol{$&col}.vtmc) i(v.xmac.xcol{$&col}.vtsl) i(v.xmac.xcol{$&col}.vtslb)
  let col = col + 1
end
run

* source currents are negative when they feed the macro, ammeters positive towards the cells;
* a measure that fails keeps its 1 A preset and stops the run
let failed = 0
let tap_bl = 0
let tap_mc = 0
let tap_sa = 0
let col = 0
while col < 16
  let bl_a = 1
  let bl_b = 1
  let mc_a = 1
  let sa_a = 1
  let sa_b = 1
  meas tran bl_a avg i(v.xmac.xcol{$&col}.vtbl) from=40u to=50u
  meas tran bl_b avg i(v.xmac.xcol{$&col}.vtblb) from=40u to=50u
  meas tran mc_a avg i(v.xmac.xcol{$&col}.vtmc) from=40u to=50u
  meas tran sa_a avg i(v.xmac.xcol{$&col}.vtsl) from=40u to=50u
  meas tran sa_b avg i(v.xmac.xcol{$&col}.vtslb) from=40u to=50u
  foreach name bl_a bl_b mc_a sa_a sa_b
    if $name = 1
      let failed = failed + 1
    end
  end
  let tap_bl = tap_bl + bl_a + bl_b
  let tap_mc = tap_mc + mc_a
  let tap_sa = tap_sa + sa_a + sa_b
  let col = col + 1
end
foreach name ictl_a ictl_m ivad_a ivad_m isel_m ivws_a ivws_m idec_a iwd_a isw_a isw_m ipw_a isa_a icell_m ivwl_sw ivwl_wd
  let $name = 1
end
meas tran ictl_a avg i(vact) from=40u to=50u
meas tran ictl_m avg i(vmct) from=40u to=50u
meas tran ivad_a avg i(vavd) from=40u to=50u
meas tran ivad_m avg i(vmvd) from=40u to=50u
meas tran isel_m avg i(vmss) from=40u to=50u
meas tran ivws_a avg i(vavs) from=40u to=50u
meas tran ivws_m avg i(vmvs) from=40u to=50u
meas tran idec_a avg i(vadc) from=40u to=50u
meas tran iwd_a avg i(vawd) from=40u to=50u
meas tran isw_a avg i(vasw) from=40u to=50u
meas tran isw_m avg i(vmsw) from=40u to=50u
meas tran ipw_a avg i(vapw) from=40u to=50u
meas tran isa_a avg i(vasa) from=40u to=50u
meas tran icell_m avg i(vmcl) from=40u to=50u
meas tran ivwl_sw avg i(v.xmac.vtvwl) from=40u to=50u
meas tran ivwl_wd avg i(v.xmac.vtvwd) from=40u to=50u
foreach name ictl_a ictl_m ivad_a ivad_m isel_m ivws_a ivws_m idec_a iwd_a isw_a isw_m ipw_a isa_a icell_m ivwl_sw ivwl_wd
  if $name = 1
    let failed = failed + 1
  end
end
if failed > 0
  echo "leakblocks: $&failed measures failed"
  quit 1
end

let cells_na = 1e9*(tap_bl + tap_mc - icell_m)
let railsw_na = -1e9*(isw_a + isw_m) - 1e9*tap_mc
let prewr_na = -1e9*ipw_a - 1e9*(tap_bl + tap_sa)
let sense_na = -1e9*isa_a + 1e9*tap_sa
let rowdec_na = -1e9*idec_a
let wldrv_na = -1e9*iwd_a + 1e9*ivwl_wd
let ctrl_na = -1e9*(ictl_a + ictl_m)
let vadet_na = -1e9*(ivad_a + ivad_m)
let supsel_na = -1e9*isel_m
let vwlsw_na = -1e9*(ivws_a + ivws_m) - 1e9*ivwl_sw
let ctrl_vwl_na = 1e9*(ivwl_sw - ivwl_wd)
let periphery_na = railsw_na + prewr_na + sense_na + rowdec_na + wldrv_na + ctrl_na + vadet_na + supsel_na + vwlsw_na + ctrl_vwl_na
let macro_na = cells_na + periphery_na
let per_bit_na = macro_na/256
echo "cells_na = $&cells_na"
echo "column_railsw_na = $&railsw_na"
echo "column_prewr_na = $&prewr_na"
echo "column_sense_na = $&sense_na"
echo "rowdec_na = $&rowdec_na"
echo "wldrv_na = $&wldrv_na"
echo "ctrl_na = $&ctrl_na"
echo "vadet_na = $&vadet_na"
echo "supsel_na = $&supsel_na"
echo "vwl_railsw_na = $&vwlsw_na"
echo "vwl_other_na = $&ctrl_vwl_na"
echo "periphery_na = $&periphery_na"
echo "macro_na = $&macro_na"
echo "per_bit_na = $&per_bit_na"

* report the analysis time
rusage time
.endc
.end
