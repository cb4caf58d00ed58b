# Precharge and write driver

# Paint one layer over a box in um
proc lds_paint {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Via1 with its Metal1 and Metal2 landings
proc lds_via1 {x y {dir h}} {
    if {$dir eq "h"} {
        lds_paint metal1 [expr {$x - 0.17}] [expr {$y - 0.135}] [expr {$x + 0.17}] [expr {$y + 0.135}]
    } else {
        lds_paint metal1 [expr {$x - 0.12}] [expr {$y - 0.15}] [expr {$x + 0.12}] [expr {$y + 0.15}]
    }
    lds_paint metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    lds_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Via2 with a Metal2 pad big enough for its area rule
proc lds_via2 {x y} {
    lds_paint metal2 [expr {$x - 0.15}] [expr {$y - 0.24}] [expr {$x + 0.15}] [expr {$y + 0.24}]
    lds_paint metal3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lds_paint via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Poly contact with its pad
proc lds_pcont {x y} {
    lds_paint poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    lds_paint metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
    lds_paint polycont [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# Draw one generated device into its own cell and place it centred at x y
proc lds_device {top name kind overrides x y} {
    load $name -silent
    set params [dict merge [sg13g2::${kind}_defaults] \
        {topc 0 botc 0 viasrc 0 viadrn 0 viagate 0} $overrides]
    sg13g2::${kind}_draw $params
    save $name
    load $top -silent
    box 0 0 0 0
    getcell $name child 0 0 parent ${x}um ${y}um
}

# Horizontal Metal3 line from edge to edge with a port label
proc lds_line {name width y {half 0.15}} {
    lds_paint metal3 0 [expr {$y - $half}] $width [expr {$y + $half}]
    box [expr {$width / 2.0}]um ${y}um [expr {$width / 2.0}]um ${y}um
    label $name center metal3
    port make
}

# Vertical Metal2 port label
proc lds_label2 {name x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name center metal2
    port make
}

proc draw_prewr {P BLX} {
    set cx [expr {$P / 2.0}]
    set blx $BLX
    set bbx [expr {$P - $BLX}]
    set xa [expr {($BLX + $cx) / 2.0}]
    set xb [expr {($cx + $P - $BLX) / 2.0}]
    set height 7.1

    puts "prewr: drawing at P = $P, BLX = $BLX"
    load lds_prewr -silent

    # Place the devices
    set ypre 1.3
    set yeq 2.4
    set ydp 3.25
    set ydn 4.17
    set ywr 5.4
    lds_device lds_prewr lds_prewr_pre sg13_lv_pmos {w 0.8 l 0.13 nf 2} $cx $ypre
    lds_device lds_prewr lds_prewr_eq sg13_lv_pmos {w 0.4 l 0.13 nf 1} $cx $yeq
    lds_device lds_prewr lds_prewr_dip sg13_lv_pmos {w 0.15 l 0.18 nf 1} $cx $ydp
    lds_device lds_prewr lds_prewr_din sg13_lv_nmos {w 0.15 l 0.13 nf 1} $cx $ydn
    lds_device lds_prewr lds_prewr_wr sg13_lv_nmos {w 1.0 l 0.13 nf 4} $cx $ywr

    # N-well on Va and its tap row
    set nwtop [expr {$ydp + 0.15 + 0.31}]
    lds_paint nwell 0 0 $P $nwtop
    set yva 0.39
    lds_paint ntap 0.4 0.24 [expr {$P - 0.4}] 0.54
    lds_paint ntapc 0.45 0.31 [expr {$P - 0.45}] 0.47
    lds_paint metal1 0.4 0.31 [expr {$P - 0.4}] 0.47
    lds_paint metal1 [expr {$cx - 0.08}] $yva [expr {$cx + 0.08}] 1.0

    # Substrate tap row on Vss
    lds_paint ptap 0.4 6.7 [expr {$P - 0.4}] 7.0
    lds_paint ptapc 0.45 6.77 [expr {$P - 0.45}] 6.93
    lds_paint metal1 0.4 6.77 [expr {$P - 0.4}] 6.93
    lds_paint metal1 [expr {$cx - 0.08}] 5.7 [expr {$cx + 0.08}] 6.85

    # Bitline and data tracks
    lds_paint metal2 [expr {$blx - 0.1}] 0 [expr {$blx + 0.1}] $height
    lds_paint metal2 [expr {$bbx - 0.1}] 0 [expr {$bbx + 0.1}] $height
    set ydpad [expr {$ywr - 0.5 - 0.22}]
    set ydvia [expr {$ydpad - 0.06}]
    lds_paint metal2 [expr {$cx - 0.1}] 0 [expr {$cx + 0.1}] [expr {$ydvia + 0.15}]

    # Precharge pair to the bitlines
    foreach {xc xt} [list [expr {$cx - 0.51}] $blx [expr {$cx + 0.51}] $bbx] {
        lds_paint metal1 [expr {min($xc, $xt) - 0.08}] [expr {$ypre - 0.105}] [expr {max($xc, $xt) + 0.08}] [expr {$ypre + 0.105}]
        lds_via1 $xt $ypre
    }

    # Equaliser to the bitlines
    foreach {xc xt} [list [expr {$cx - 0.255}] $blx [expr {$cx + 0.255}] $bbx] {
        lds_paint metal1 [expr {min($xc, $xt) - 0.08}] [expr {$yeq - 0.105}] [expr {max($xc, $xt) + 0.08}] [expr {$yeq + 0.105}]
        lds_via1 $xt $yeq
    }

    # Precharge gate bar and its contact
    set ypb 1.95
    lds_paint poly [expr {$xa - 0.15}] [expr {$ypb - 0.15}] [expr {$cx + 0.32}] [expr {$ypb + 0.15}]
    lds_pcont $xa $ypb
    lds_via1 $xa $ypb
    lds_via2 $xa $ypb

    # Inverter gate joint and its data contact
    set ydg [expr {$nwtop}]
    lds_paint poly [expr {$cx - 0.09}] [expr {$ydp + 0.15}] [expr {$cx + 0.09}] $ydg
    lds_paint poly [expr {$cx - 0.065}] $ydg [expr {$cx + 0.065}] [expr {$ydn - 0.15}]
    lds_pcont $cx $ydg
    lds_via1 $cx $ydg v
    lds_paint metal1 [expr {$cx - 0.12}] [expr {$ydg - 0.145}] [expr {$cx + 0.2}] [expr {$ydg + 0.145}]

    # Inverter output to the left write gate
    lds_paint metal1 [expr {$cx - 0.5}] [expr {$ydp - 0.08}] [expr {$cx - 0.31}] [expr {$ydpad + 0.1}]
    lds_paint metal1 [expr {$cx - 0.765 - 0.13}] [expr {$ydpad - 0.1}] [expr {$cx - 0.31}] [expr {$ydpad + 0.1}]
    lds_pcont [expr {$cx - 0.765}] $ydpad
    lds_paint poly [expr {$cx - 0.83}] $ydpad [expr {$cx - 0.7}] [expr {$ywr - 0.5}]

    # Data to the right write gate
    lds_via1 $cx $ydvia v
    lds_paint metal1 $cx [expr {$ydpad - 0.1}] [expr {$cx + 0.765 + 0.13}] [expr {$ydpad + 0.1}]
    lds_pcont [expr {$cx + 0.765}] $ydpad
    lds_paint poly [expr {$cx + 0.7}] $ydpad [expr {$cx + 0.83}] [expr {$ywr - 0.5}]

    # Inverter sources to the supply spines
    lds_paint metal1 [expr {$cx + 0.23}] [expr {$ydp - 0.08}] $xb [expr {$ydp + 0.08}]
    lds_via1 $xb $ydp
    lds_paint metal1 [expr {$cx + 0.23}] [expr {$ydn - 0.08}] $xb [expr {$ydn + 0.08}]
    lds_via1 $xb $ydn

    # Va spine from the tap row
    lds_via1 $xb $yva
    lds_via2 $xb $yva
    lds_paint metal2 [expr {$xb - 0.1}] $yva [expr {$xb + 0.1}] $ydp

    # Vss spine and the write stack source
    lds_paint metal2 [expr {$xb - 0.1}] $ydn [expr {$xb + 0.1}] $ywr
    lds_via2 $xb $ywr
    lds_paint metal2 $cx [expr {$ywr - 0.24}] $xb [expr {$ywr + 0.24}]
    lds_via1 $cx $ywr
    lds_via2 $cx $ywr

    # Write stacks to the bitlines
    foreach {xc xt} [list [expr {$cx - 1.02}] $blx [expr {$cx + 1.02}] $bbx] {
        lds_paint metal1 [expr {min($xc, $xt) - 0.08}] [expr {$ywr - 0.105}] [expr {max($xc, $xt) + 0.08}] [expr {$ywr + 0.105}]
        lds_via1 $xt $ywr
    }

    # Write enable bar over the two middle gates
    set ywe 6.41
    lds_paint poly [expr {$xa - 0.15}] [expr {$ywe - 0.15}] [expr {$cx + 0.32}] [expr {$ywe + 0.15}]
    foreach xg [list [expr {$cx - 0.255}] [expr {$cx + 0.255}]] {
        lds_paint poly [expr {$xg - 0.065}] [expr {$ywr + 0.5}] [expr {$xg + 0.065}] $ywe
    }
    lds_pcont $xa $ywe
    lds_via1 $xa $ywe
    lds_via2 $xa $ywe

    # Shared lines and ports
    lds_line VA $P $yva
    lds_line PRE_B $P $ypb
    lds_line VSS $P $ywr
    lds_line WDE $P $ywe
    lds_label2 BL $blx 0.2
    lds_label2 BLB $bbx 0.2
    lds_label2 D $cx 0.2

    save lds_prewr
    puts "prewr: height $height um"
    return $height
}
