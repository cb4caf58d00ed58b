# Cell-supply switch pair

# Share the painting procs of the precharge block
source [file join [file dirname [file normalize [info script]]] lds_prewr.tcl]

proc draw_railsw {P BLX} {
    set cx [expr {$P / 2.0}]
    set blx $BLX
    set bbx [expr {$P - $BLX}]
    set xa [expr {($BLX + $cx) / 2.0}]
    set xb [expr {($cx + $P - $BLX) / 2.0}]
    set height 4.7

    puts "railsw: drawing at P = $P, BLX = $BLX"
    load lds_railsw -silent

    # Keep the strip off centre so the Vmax tap clears the p+ implant
    set xs [expr {$cx + 0.05}]
    set ysw 2.4
    lds_device lds_railsw lds_railsw_sw sg13_lv_pmos {w 2.0 l 0.13 nf 2} $xs $ysw

    # Keep the whole different-net well spacing below the n-well
    lds_paint nwell 0 0.9 $P $height

    # Vmax tap beside the strip
    lds_paint ntap [expr {$xs - 1.28}] 1.4 [expr {$xs - 0.98}] 3.4
    lds_paint ntapc [expr {$xs - 1.21}] 1.47 [expr {$xs - 1.05}] 3.33
    lds_paint metal1 [expr {$xs - 1.21}] 1.42 [expr {$xs - 1.05}] 3.38
    lds_paint metal1 [expr {$xs - 1.21}] [expr {$ysw - 0.08}] [expr {$xs - 0.51}] [expr {$ysw + 0.08}]

    # Vmax source down to its line
    set yvm 0.3
    lds_paint metal1 [expr {$xs - 0.59}] $yvm [expr {$xs - 0.43}] 1.5
    lds_paint metal1 [expr {min($xa, $xs - 0.51) - 0.08}] [expr {$yvm - 0.135}] [expr {max($xa, $xs - 0.51) + 0.08}] [expr {$yvm + 0.135}]
    lds_via1 $xa $yvm
    lds_via2 $xa $yvm

    # Vmax gate bar below the strip
    set ygm 0.84
    lds_paint poly [expr {$xs - 0.32}] [expr {$ygm - 0.15}] [expr {$xb + 0.15}] [expr {$ygm + 0.15}]
    lds_paint poly [expr {$xs - 0.32}] $ygm [expr {$xs - 0.19}] [expr {$ysw - 1.0}]
    lds_pcont $xb $ygm
    lds_via1 $xb $ygm
    lds_via2 $xb $ygm

    # Va gate bar above the strip
    set ygv 3.93
    lds_paint poly [expr {$xa - 0.15}] [expr {$ygv - 0.15}] [expr {$xs + 0.32}] [expr {$ygv + 0.15}]
    lds_paint poly [expr {$xs + 0.19}] [expr {$ysw + 1.0}] [expr {$xs + 0.32}] $ygv
    lds_pcont $xa $ygv
    lds_via1 $xa $ygv
    lds_via2 $xa $ygv

    # Va source up to its line
    set yva 4.44
    lds_paint metal1 [expr {$xs + 0.43}] 3.3 [expr {$xs + 0.59}] $yva
    lds_paint metal1 [expr {min($xb, $xs + 0.51) - 0.08}] [expr {$yva - 0.135}] [expr {max($xb, $xs + 0.51) + 0.08}] [expr {$yva + 0.135}]
    lds_via1 $xb $yva
    lds_via2 $xb $yva

    # Rail out of the top edge
    lds_via1 $xs $ysw v
    lds_paint metal2 [expr {$cx - 0.1}] [expr {$ysw - 0.15}] [expr {$xs + 0.1}] [expr {$ysw + 0.15}]
    lds_paint metal2 [expr {$cx - 0.1}] $ysw [expr {$cx + 0.1}] $height

    # Bitlines pass through
    lds_paint metal2 [expr {$blx - 0.1}] 0 [expr {$blx + 0.1}] $height
    lds_paint metal2 [expr {$bbx - 0.1}] 0 [expr {$bbx + 0.1}] $height

    # Shared lines and ports
    lds_line VMAX $P $yvm
    lds_line GMAX $P $ygm
    lds_line GVA $P $ygv
    lds_line VA $P $yva
    lds_label2 RAIL $cx [expr {$height - 0.2}]
    if {![info exists ::env(LDS_NOBITLINES)]} {
        lds_label2 BL $blx [expr {$height - 0.2}]
        lds_label2 BLB $bbx [expr {$height - 0.2}]
    }

    save lds_railsw
    puts "railsw: height $height um"
    return $height
}
