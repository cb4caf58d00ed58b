# Sense amplifier slice

namespace eval lds_sense {
    variable grid 0.005
}

# snap a coordinate to the manufacturing grid
proc lds_sense::snap {v} {
    variable grid
    return [expr {round($v / $grid) * $grid}]
}

# paint one box, corners in um
proc lds_sense::rect {layer x1 y1 x2 y2} {
    set xa [snap [expr {min($x1, $x2)}]]
    set xb [snap [expr {max($x1, $x2)}]]
    set ya [snap [expr {min($y1, $y2)}]]
    set yb [snap [expr {max($y1, $y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

# paint a box of half sizes hx hy around a point
proc lds_sense::patch {layer x y hx hy} {
    rect $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]
}

# drop a via1 with its pads; m1 and m2 give the endcap direction (h or v)
proc lds_sense::via1 {x y {m1 h} {m2 v}} {
    patch via1 $x $y 0.1 0.1
    if {$m1 eq "h"} {patch metal1 $x $y 0.15 0.11} else {patch metal1 $x $y 0.11 0.15}
    if {$m2 eq "h"} {patch metal2 $x $y 0.15 0.1} else {patch metal2 $x $y 0.1 0.15}
}

# drop a via2 with its pads, metal3 endcap along x
proc lds_sense::via2 {x y} {
    patch via2 $x $y 0.1 0.1
    patch metal2 $x $y 0.1 0.15
    patch metal3 $x $y 0.15 0.11
}


# stack via1 and via2 on a metal2 pad large enough for its area rule
# The narrow pad keeps 0.21 um to a track 0.31 um away from the stack centre.
proc lds_sense::stack {x y {m1 v} {pad wide}} {
    via1 $x $y $m1 v
    via2 $x $y
    if {$pad eq "wide"} {patch metal2 $x $y 0.15 0.24} else {patch metal2 $x $y 0.1 0.36}
}

# draw a vertical metal2 track piece
proc lds_sense::track {x y1 y2} {
    rect metal2 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
}

# draw a metal1 lane of via-pad height
proc lds_sense::lane {y x1 x2} {
    rect metal1 $x1 [expr {$y - 0.11}] $x2 [expr {$y + 0.11}]
}

# draw a full-width metal3 rail and list it
proc lds_sense::rail {net y} {
    variable P
    variable rails
    rect metal3 0 [expr {$y - 0.12}] $P [expr {$y + 0.12}]
    lappend rails $net [snap $y]
}

# empty a loaded cell, so that a second drawing in one session starts clean
proc lds_sense::clear_cell {} {
    select top cell
    select area
    delete
    select clear
}

# read the rectangles of some layers from a saved cell, in um
proc lds_sense::read_rects {cell layers} {
    set f [open $cell.mag]
    set text [read $f]
    close $f
    set out {}
    set layer ""
    set unit 0.01
    if {[regexp {magscale 1 2} $text]} {set unit 0.005}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[lsearch $layers $layer] >= 0 && [regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> a b c d]} {
            lappend out [list [expr {$a * $unit}] [expr {$b * $unit}] [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    return $out
}

# Generate a device cell and read its natural geometry
# Gates run along y there and fingers step along x.
proc lds_sense::generate {cell type w l nf topc botc} {
    set params [dict merge [sg13g2::${type}_defaults] \
        [list w $w l $l nf $nf topc $topc botc $botc doports 0 full_metal 0 conn_gates 0 \
             viasrc 0 viadrn 0 viagate 0 guard 0]]
    file delete -force $cell.mag
    load $cell -silent
    clear_cell
    box values 0 0 0 0
    sg13g2::${type}_draw $params
    save $cell

    set kind [string range [lindex [split $type _] 2] 0 0]
    set gates [read_rects $cell [list ${kind}mos]]
    set conts [read_rects $cell [list ${kind}diffc]]
    set diffs [read_rects $cell [list ${kind}diff ${kind}diffc ${kind}mos]]
    set polys [read_rects $cell polycont]

    set x0 1e9; set x1 -1e9
    foreach r $diffs {
        set x0 [expr {min($x0, [lindex $r 0])}]
        set x1 [expr {max($x1, [lindex $r 2])}]
    }
    set gy0 [lindex $gates 0 1]
    set gy1 [lindex $gates 0 3]
    set gx {}
    foreach r $gates {lappend gx [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]}
    set sx {}
    set cy0 1e9; set cy1 -1e9
    foreach r $conts {
        lappend sx [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        set cy0 [expr {min($cy0, [lindex $r 1])}]
        set cy1 [expr {max($cy1, [lindex $r 3])}]
    }
    set pyt {}
    set pyb {}
    foreach r $polys {
        set yc [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]
        if {$yc > $gy1} {lappend pyt $yc} else {lappend pyb $yc}
    }
    return [dict create cell $cell x0 $x0 x1 $x1 gy0 $gy0 gy1 $gy1 \
        gx [lsort -real -unique $gx] sx [lsort -real -unique $sx] cy0 $cy0 cy1 $cy1 \
        pyt [lindex $pyt 0] pyb [lindex $pyb 0]]
}

# Place a generated device with gates horizontal
# side l puts the top contacts on the left with the diffusion's left edge at xe,
# side r puts them on the right with its right edge at xe; yb is the bottom.
proc lds_sense::place {g side xe yb} {
    dict with g {}
    set out [dict create]
    if {$side eq "l"} {
        set tx [expr {$xe + $gy1}]
        set ty [expr {$yb - $x0}]
        set orient 270
        set ys {}; foreach v $sx {lappend ys [expr {$v + $ty}]}
        set yg {}; foreach v $gx {lappend yg [expr {$v + $ty}]}
        dict set out xs0 [expr {$tx - $cy1}]
        dict set out xs1 [expr {$tx - $cy0}]
        dict set out dx0 $xe
        dict set out dx1 [expr {$tx - $gy0}]
        if {$pyt ne ""} {dict set out pc [expr {$tx - $pyt}]}
    } else {
        set tx [expr {$xe - $gy1}]
        set ty [expr {$yb + $x1}]
        set orient 90
        set ys {}; foreach v [lreverse $sx] {lappend ys [expr {$ty - $v}]}
        set yg {}; foreach v [lreverse $gx] {lappend yg [expr {$ty - $v}]}
        dict set out xs0 [expr {$tx + $cy0}]
        dict set out xs1 [expr {$tx + $cy1}]
        dict set out dx0 [expr {$tx + $gy0}]
        dict set out dx1 $xe
        if {$pyt ne ""} {dict set out pc [expr {$tx + $pyt}]}
    }
    load lds_sense -silent
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [snap $tx]um [snap $ty]um
    dict set out s $ys
    dict set out g $yg
    dict set out y0 $yb
    dict set out y1 [expr {$yb + $x1 - $x0}]
    return $out
}

# return the y of a strip or a gate of a placed device
proc lds_sense::sy {d i} {return [lindex [dict get $d s] $i]}
proc lds_sense::gy {d i} {return [lindex [dict get $d g] $i]}

# extend a strip to a track and drop a via1 there
proc lds_sense::strip_via {d i x} {
    set y [sy $d $i]
    set x0 [expr {min([dict get $d xs0], $x - 0.15)}]
    set x1 [expr {max([dict get $d xs1], $x + 0.15)}]
    rect metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
    via1 $x $y h v
}


# draw a metal1 bar along the gate contacts out to a lane at y
proc lds_sense::gate_bar {d i0 i1 y} {
    set x [dict get $d pc]
    set ya [expr {min([gy $d $i0], [gy $d $i1]) - 0.13}]
    set yb [expr {max([gy $d $i0], [gy $d $i1]) + 0.13}]
    rect metal1 [expr {$x - 0.08}] [expr {min($ya, $y - 0.11)}] [expr {$x + 0.08}] [expr {max($yb, $y + 0.11)}]
}

# run a metal1 lane from a gate bar to a track, with its via
proc lds_sense::gate_lane {d y x} {
    set pc [dict get $d pc]
    lane $y [expr {min($pc - 0.08, $x - 0.15)}] [expr {max($pc + 0.08, $x + 0.15)}]
    via1 $x $y h v
}

# draw a tie row across the slice
proc lds_sense::tie_row {P diff cont y {margin 0}} {
    rect $diff $margin $y [expr {$P - $margin}] [expr {$y + 0.3}]
    rect metal1 0 [expr {$y + 0.02}] $P [expr {$y + 0.28}]
    for {set x [expr {$margin + 0.3}]} {$x < $P - $margin - 0.2} {set x [expr {$x + 0.5}]} {
        patch $cont $x [expr {$y + 0.15}] 0.08 0.08
    }
}

# label a port on a drawn rectangle
proc lds_sense::port_label {name layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    label $name c $layer
    port make
}


# drop a via1 on a gate contact, its metal1 pad grown outward and up or down for the area rule
proc lds_sense::gate_pad {x y side dir} {
    via1 $x $y v v
    if {$side eq "l"} {set xa [expr {$x - 0.155}]; set xb [expr {$x + 0.11}]} else {set xa [expr {$x - 0.11}]; set xb [expr {$x + 0.155}]}
    switch -- $dir {
        up   {set ya [expr {$y - 0.13}]; set yb [expr {$y + 0.22}]}
        down {set ya [expr {$y - 0.22}]; set yb [expr {$y + 0.13}]}
        default {set ya [expr {$y - 0.175}]; set yb [expr {$y + 0.175}]}
    }
    rect metal1 $xa $ya $xb $yb
}

# run a metal2 jog along y between two tracks
proc lds_sense::jog {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.1}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.1}] [expr {$y + 0.1}]
}

# draw a metal1 bar up or down the gate contacts of a placed device
proc lds_sense::bar {d y1 y2} {
    set x [dict get $d pc]
    rect metal1 [expr {$x - 0.08}] [expr {min($y1, $y2)}] [expr {$x + 0.08}] [expr {max($y1, $y2)}]
}

# extend a strip's metal1 to x
proc lds_sense::extend {d i x} {
    set y [sy $d $i]
    set x0 [expr {min([dict get $d xs0], $x)}]
    set x1 [expr {max([dict get $d xs1], $x)}]
    rect metal1 $x0 [expr {$y - 0.13}] $x1 [expr {$y + 0.13}]
}

# draw the slice at pitch P, bitlines at BLX and P - BLX
proc lds_sense::draw {P BLX} {
    variable rails {}
    set ::lds_sense::P $P
    set c [expr {$P / 2.0}]

    # Set diffusion edges and metal2 tracks
    # The output stage names its tracks by net; the sense core uses T1 to T6, mirrored about P/2.
    set XL 0.47
    set XR [expr {$P - 0.47}]
    set T1 0.25
    set T2 0.66
    set T3 1.07
    set T4 [expr {$P - 1.07}]
    set T5 [expr {$P - 0.66}]
    set T6 [expr {$P - 0.25}]
    set QP [expr {$c + 0.6}]
    set QX [expr {$c + 0.52}]
    set SAEX $T1
    set RSTX $T2
    set VSSX $T3
    set SAEDX [expr {$c - 0.52}]
    set QBX $T5
    set VAX [expr {$c - 0.52}]

    # Generate the devices
    foreach {name type w l nf topc} {
        pdn     sg13_lv_nmos 1.5  0.13 2 1
        keepn   sg13_lv_nmos 0.6  0.13 3 1
        fbn     sg13_lv_nmos 0.3  0.13 2 1
        rstr    sg13_lv_nmos 0.3  0.13 1 1
        dlyn    sg13_lv_nmos 0.6  0.13 2 1
        dlyp    sg13_lv_pmos 1.0  0.13 1 1
        keepp   sg13_lv_pmos 1.0  0.2  2 1
        fbp     sg13_lv_pmos 0.3  0.26 1 1
        sete    sg13_lv_pmos 2.0  0.26 1 1
        setp    sg13_lv_pmos 2.0  0.18 1 1
        tail    sg13_lv_nmos 1.5  0.13 2 1
        latn    sg13_lv_nmos 0.75 0.4  1 1
        latp    sg13_lv_pmos 0.5  0.13 2 1
        iso     sg13_lv_pmos 0.25 0.13 1 0
        isodum  sg13_lv_pmos 0.25 0.13 1 1
    } {
        set G($name) [generate sense_$name $type $w $l $nf $topc 0]
    }

    load lds_sense -silent
    clear_cell

    # Tie the substrate at the bottom edge
    tie_row $P psd psc 0.15
    stack $T6 0.30
    rail VSS 0.30
    via1 $VSSX 0.30 h v

    # Bring Q in from its port
    rect metal2 [expr {$QP - 0.1}] 0 [expr {$QP + 0.1}] 0.6
    rect metal2 [expr {$QX - 0.1}] 0.3 [expr {$QP + 0.1}] 0.6

    # Place the Q pull-down and the keeper pull-down side by side
    # pdn: Q, RESET, PDN_MID, SAE, VSS; keepn: Q, QB, KEEP_N, QB, KEEP_NE, SAED, VSS
    set pdn [place $G(pdn) l $XL 0.75]
    set keepn [place $G(keepn) r $XR 0.75]
    rect metal1 [dict get $pdn xs0] [expr {[sy $pdn 0] - 0.13}] [dict get $keepn xs1] [expr {[sy $pdn 0] + 0.13}]
    via1 $QX [sy $pdn 0] h v
    gate_pad $T1 [gy $pdn 0] l down
    jog [gy $pdn 0] $T1 $RSTX
    gate_pad $T1 [gy $pdn 1] l up
    via1 $VSSX [sy $pdn 2] h v
    bar $keepn [expr {[gy $keepn 0] - 0.13}] [expr {[gy $keepn 1] + 0.13}]
    gate_pad $T6 [gy $keepn 0] r down
    jog [gy $keepn 0] $T6 $QBX
    extend $keepn 3 [expr {$VSSX - 0.15}]
    via1 $VSSX [sy $keepn 3] h v

    # Place the reset holder and the feedback pull-down
    # rstr: VSS, SAED, RESET; fbn: QB, Q, QB_MID, Q, VSS
    set rstr [place $G(rstr) l $XL 3.12]
    set fbn [place $G(fbn) r $XR 3.12]
    strip_via $rstr 0 $VSSX
    set ySaedLow 2.85
    bar $rstr [expr {$ySaedLow - 0.11}] [expr {[gy $rstr 0] + 0.13}]
    lane $ySaedLow 0.17 [expr {[dict get $keepn pc] + 0.08}]
    bar $keepn [expr {[gy $keepn 2] - 0.13}] [expr {$ySaedLow + 0.11}]
    via1 $SAEDX $ySaedLow h v
    via1 $RSTX [sy $rstr 1] h v
    extend $rstr 1 1.0
    via1 $QBX [sy $fbn 0] h v
    extend $fbn 0 3.0
    extend $fbn 1 3.0
    rect metal1 [expr {$VSSX - 0.15}] [expr {[sy $fbn 2] - 0.13}] [dict get $fbn xs1] [expr {[sy $fbn 2] + 0.13}]
    set yQLow 4.74
    bar $fbn [expr {[gy $fbn 0] - 0.13}] [expr {$yQLow + 0.11}]
    lane $yQLow [expr {$QX - 0.15}] [expr {[dict get $fbn pc] + 0.08}]
    via1 $QX $yQLow h v

    # Place the delay pull-down
    # dlyn: VSS, SAE, SAED_MID, SAE, SAED
    set dlyn [place $G(dlyn) l $XL 4.2]
    via1 $VSSX [sy $dlyn 0] h v
    bar $dlyn [expr {[gy $dlyn 0] - 0.13}] [expr {[gy $dlyn 1] + 0.13}]
    via1 $T1 [sy $dlyn 1] v v
    strip_via $dlyn 2 $SAEDX

    # Start the lower n-well
    set nwLow [expr {[dict get $dlyn y1] + 0.31}]

    # Place the keeper pull-up and the delay pull-up as one strip on Va
    # keepp: Q, QB, KEEP_P, SAE, VA; dlyp: VA, SAE, SAED
    set yQbLane 5.80
    set keepp [place $G(keepp) l $XL [expr {$nwLow + 0.31}]]
    set dlyp [place $G(dlyp) l $XL [expr {[sy $keepp 2] - 0.15}]]
    bar $keepp [expr {$yQbLane - 0.11}] [expr {[gy $keepp 0] + 0.13}]
    lane $yQbLane 0.17 [expr {$QBX + 0.15}]
    via1 $QBX $yQbLane h v
    extend $keepp 0 [expr {$P - 0.17}]
    via1 $QX [sy $keepp 0] h v
    bar $keepp [expr {[gy $keepp 1] - 0.13}] [expr {[gy $dlyp 0] + 0.13}]
    via1 $T1 [gy $keepp 1] v v
    strip_via $dlyp 1 $SAEDX

    # Place the feedback pull-up beside it, Va shared with the strip
    # fbp: QB, Q, VA
    set fbp [place $G(fbp) r $XR [expr {[sy $keepp 2] - 0.79}]]
    via1 $QBX [sy $fbp 0] v v
    extend $fbp 0 3.0
    bar $fbp [sy $keepp 0] [expr {[gy $fbp 0] + 0.13}]
    rect metal1 [dict get $keepp xs1] [expr {[sy $keepp 2] - 0.13}] [dict get $fbp xs0] [expr {[sy $keepp 2] + 0.13}]
    via1 $T5 [sy $keepp 2] h v
    rect nsd 1.80 [expr {[sy $keepp 2] - 0.15}] 2.50 [expr {[sy $keepp 2] + 0.15}]
    patch nsc 1.95 [sy $keepp 2] 0.08 0.08
    patch nsc 2.35 [sy $keepp 2] 0.08 0.08

    # Take SAE to its riser on the right edge and SAED to the enable gates
    set ySae [expr {[sy $dlyp 1] + 0.42}]
    lane $ySae [expr {$T1 - 0.15}] [expr {$T6 + 0.15}]
    via1 $T1 $ySae h v
    via1 $T6 $ySae h v
    set saeHigh $ySae
    set ySaedMid [expr {$ySae + 0.42}]
    lane $ySaedMid 0.17 [expr {$SAEDX + 0.15}]
    via1 $SAEDX $ySaedMid h v

    # Stack the set and reset pairs on one strip, Va in the middle
    # Q, SAED, SET_MID, SENSEB, VA, SENSE, RST_MID, SAED, RESET. The sense gates take their
    # contacts on the right, so one bar on the left joins both enable gates.
    set yb [expr {$ySaedMid + 0.11 + 0.18 + 0.13 - 0.15}]
    set XE [expr {$XL + 2.0}]
    set sete [place $G(sete) l $XL $yb]
    set setp [place $G(setp) r $XE [expr {[sy $sete 1] - 0.15}]]
    set rstp [place $G(setp) r $XE [expr {[sy $setp 1] - 0.15}]]
    set rste [place $G(sete) l $XL [expr {[sy $rstp 1] - 0.15}]]
    set xg [dict get $setp pc]
    strip_via $sete 0 $QX
    bar $sete [expr {$ySaedMid - 0.11}] [expr {[gy $rste 0] + 0.13}]
    set ySenseb [gy $setp 0]
    via1 $xg $ySenseb v v
    rect metal1 [expr {$xg - 0.11}] [expr {$ySenseb - 0.175}] [expr {$xg + 0.155}] [expr {$ySenseb + 0.175}]
    rect metal2 [expr {$xg - 0.24}] [expr {$ySenseb - 0.15}] [expr {$xg + 0.24}] [expr {$ySenseb + 0.15}]
    via2 $xg $ySenseb
    rect metal3 [expr {$T3 - 0.15}] [expr {$ySenseb - 0.11}] [expr {$xg + 0.15}] [expr {$ySenseb + 0.11}]
    via2 $T3 $ySenseb
    via1 $VAX [sy $setp 1] h v
    set ySense [gy $rstp 0]
    gate_pad $xg $ySense r up
    rect metal2 [expr {$xg - 0.1}] [expr {$ySense - 0.15}] [expr {$T4 + 0.1}] [expr {$ySense + 0.15}]
    via1 $RSTX [sy $rste 1] h v

    # Join Va above the strip
    # The lower n-well is tied by the patch beside the keeper, so a lane does for a tie row here.
    set yVa [expr {[sy $rste 1] + 0.42}]
    lane $yVa [expr {$T1 - 0.15}] [expr {$T5 + 0.15}]
    via1 $VAX $yVa h v
    via1 $T5 $yVa h v
    set vaLink $yVa
    set nwHigh [expr {[dict get $rste y1] + 0.31}]
    rect nwell 0 $nwLow $P $nwHigh

    # Draw the output stage tracks
    track $SAEX 1.515 [expr {$ySae + 0.15}]
    track $RSTX [gy $pdn 0] [expr {[sy $rste 1] + 0.15}]
    track $VSSX 0.15 [expr {[sy $dlyn 0] + 0.15}]
    track $QX 0.3 [expr {[sy $sete 0] + 0.15}]
    track $SAEDX [expr {$ySaedLow - 0.15}] [expr {$ySaedMid + 0.15}]
    track $QBX [gy $keepn 0] [expr {[sy $fbp 0] + 0.15}]
    track $T5 [expr {[sy $keepp 2] - 0.15}] [expr {$yVa + 0.15}]
    track $VAX [expr {[sy $setp 1] - 0.15}] [expr {$yVa + 0.15}]

    # Start the Va link up the left edge
    # Va and SAE rise at the slice edges, clear of the sense tracks at T3 and T4.
    set SX $T4
    set SBX $T3
    via1 $T1 $vaLink h v

    # Place the lower dummies, tied to VSS through the metal3 riser
    set yb [expr {$nwHigh + 0.31}]
    foreach {side xe} [list l $XL r $XR] {
        set d [place $G(latn) $side $xe $yb]
        set pc [dict get $d pc]
        rect metal1 [expr {min($pc - 0.08, [dict get $d xs0])}] [expr {[sy $d 0] - 0.08}] \
            [expr {max($pc + 0.08, [dict get $d xs1])}] [expr {[sy $d 1] + 0.08}]
        set dumLow $d
    }
    lane [gy $dumLow 0] 1.0 3.0
    stack $T5 [gy $dumLow 0] h narrow

    # Place the latch quad as two strips sharing TAIL
    # Left: SENSEB drain below, SENSE drain above; the right strip is the mirror with the types swapped.
    set yD [expr {[dict get $dumLow y1] + 0.27}]
    set yC [expr {$yD + 0.42}]
    set yb [expr {$yC + 0.27}]
    set l1 [place $G(latn) l $XL $yb]
    set r1 [place $G(latn) r $XR $yb]
    set l2 [place $G(latn) l $XL [expr {[sy $l1 1] - 0.15}]]
    set r2 [place $G(latn) r $XR [expr {[sy $r1 1] - 0.15}]]
    strip_via $l1 0 $SBX
    strip_via $r1 0 $SX
    bar $l1 [expr {$yC - 0.11}] [expr {[gy $l1 0] + 0.13}]
    lane $yC 0.17 [expr {$SX + 0.15}]
    via1 $SX $yC h v
    bar $r1 [expr {$yD - 0.11}] [expr {[gy $r1 0] + 0.13}]
    lane $yD [expr {$SBX - 0.15}] [expr {[dict get $r1 pc] + 0.08}]
    via1 $SBX $yD h v

    # Join TAIL across and lift it on metal3
    set yTail [sy $l1 1]
    rect metal1 [dict get $l1 xs0] [expr {$yTail - 0.13}] [dict get $r1 xs1] [expr {$yTail + 0.13}]
    stack $T2 $yTail h narrow

    # Cross the upper drains to the far tracks
    set yA [expr {[sy $l2 1] + 0.42}]
    set yB [expr {$yA + 0.42}]
    set XU [expr {$c - 0.52}]
    set XV [expr {$c + 0.52}]
    strip_via $l2 1 $XU
    strip_via $r2 1 $XV
    track $XU [expr {[sy $l2 1] - 0.15}] [expr {$yB + 0.15}]
    track $XV [expr {[sy $r2 1] - 0.15}] [expr {$yA + 0.15}]
    bar $l2 [expr {[gy $l2 0] - 0.13}] [expr {$yA + 0.11}]
    lane $yA 0.17 [expr {$XV + 0.15}]
    via1 $SBX $yA h v
    via1 $XV $yA h v
    bar $r2 [expr {[gy $r2 0] - 0.13}] [expr {$yB + 0.11}]
    lane $yB [expr {$XU - 0.15}] [expr {[dict get $r2 pc] + 0.08}]
    via1 $SX $yB h v
    via1 $XU $yB h v

    # Place the upper dummies
    set yb [expr {$yB + 0.27}]
    set dums {}
    foreach {side xe} [list l $XL r $XR] {
        set d [place $G(latn) $side $xe $yb]
        set pc [dict get $d pc]
        rect metal1 [expr {min($pc - 0.08, [dict get $d xs0])}] [expr {[sy $d 0] - 0.08}] \
            [expr {max($pc + 0.08, [dict get $d xs1])}] [expr {[sy $d 1] + 0.08}]
        lappend dums $d
    }

    # Tie the substrate above the latch
    set ytb [expr {[dict get [lindex $dums 0] y1] + 0.3}]
    tie_row $P psd psc $ytb
    foreach d $dums {
        set pc [dict get $d pc]
        rect metal1 [expr {$pc - 0.08}] [sy $d 1] [expr {$pc + 0.08}] [expr {$ytb + 0.15}]
    }
    stack $T5 [expr {$ytb + 0.15}] h narrow

    # Run VSS up on metal3 from the bottom rail
    # It steps from T6 to T5 below the SAE riser so that it does not sit on top of it.
    rect metal3 [expr {$T5 - 0.15}] [expr {$ytb + 0.04}] [expr {$T6 + 0.15}] [expr {$ytb + 0.26}]
    rect metal3 [expr {$T6 - 0.15}] 0.30 [expr {$T6 + 0.15}] [expr {$ySaedMid + 0.11}]
    rect metal3 [expr {$T5 - 0.1}] [expr {$ySaedMid - 0.11}] [expr {$T6 + 0.15}] [expr {$ySaedMid + 0.11}]
    rect metal3 [expr {$T5 - 0.1}] [expr {$ySaedMid - 0.11}] [expr {$T5 + 0.1}] [expr {$ytb + 0.26}]

    # Place the tail on the right, TAIL below and VSS above
    # tail: TAIL, SAE, TAIL_MID, SAE, VSS
    set tail [place $G(tail) r $XR [expr {$ytb + 0.6}]]
    bar $tail [expr {[gy $tail 0] - 0.13}] [expr {[gy $tail 1] + 0.13}]
    stack $T6 [gy $tail 1] v narrow
    rail SAE [gy $tail 1]
    stack $XV [sy $tail 0] h narrow
    rect metal3 [expr {$T2 - 0.1}] $yTail [expr {$T2 + 0.1}] [sy $tail 0]
    rect metal3 [expr {$T2 - 0.1}] [expr {[sy $tail 0] - 0.11}] [expr {$XV + 0.15}] [expr {[sy $tail 0] + 0.11}]
    via1 $XU [expr {$ytb + 0.15}] h v
    extend $tail 2 [expr {$XU - 0.15}]
    via1 $XU [sy $tail 2] h v
    track $XU [expr {$ytb + 0.15}] [expr {[sy $tail 2] + 0.15}]

    # Place the latch pull-ups, gates crossed below
    set nwTop [expr {[dict get $tail y1] + 0.31}]
    set yP2 $nwTop
    set yP1 [expr {$yP2 + 0.42}]
    set yb [expr {max($yP1 + 0.27, $nwTop + 0.35)}]
    set pl [place $G(latp) l $XL $yb]
    set pr [place $G(latp) r $XR $yb]
    strip_via $pl 1 $T3
    strip_via $pr 1 $T4
    gate_bar $pl 0 1 $yP1
    gate_lane $pl $yP1 $T4
    gate_bar $pr 0 1 $yP2
    gate_lane $pr $yP2 $T3
    foreach i {0 2} {
        rect metal1 [dict get $pl xs0] [expr {[sy $pl $i] - 0.13}] [dict get $pr xs1] [expr {[sy $pl $i] + 0.13}]
    }
    rect metal1 [expr {$c - 0.08}] [sy $pl 0] [expr {$c + 0.08}] [sy $pl 2]

    # Stack the isolation quad, A B B A
    # Its lower dummy takes Va from the link and hands it to the pull-ups below.
    set XI 0.8
    set db [place $G(isodum) l $XI [expr {[dict get $pl y1] + 0.3}]]
    set yV [sy $db 0]
    rect metal1 0 [expr {[sy $db 0] - 0.13}] [dict get $db xs0] [expr {[sy $db 1] + 0.13}]
    rect metal1 0.54 [sy $pl 2] 0.76 [sy $db 0]
    via1 $T1 $yV h v
    track $T1 [expr {$vaLink - 0.15}] [expr {$yV + 0.15}]
    set ypc [expr {[dict get $db y1] + 0.35}]
    set yb [expr {$ypc + 0.33}]
    set iso {}
    foreach n {a2 b2 b1 a1} {
        set d [place $G(iso) l $XI $yb]
        dict set iso $n $d
        set yb [expr {[dict get $d y1] + 0.25}]
    }
    set a2 [dict get $iso a2]
    set b2 [dict get $iso b2]
    set b1 [dict get $iso b1]
    set a1 [dict get $iso a1]

    # Join the quad's gates
    # The quad's gates share one poly bar because gate contacts beside 0.25 um devices
    # would block the strips that must reach BL on the left.
    rect poly [expr {$XI - 0.36}] [expr {$ypc - 0.15}] [expr {$XI - 0.16}] [expr {[gy $a1 0] + 0.065}]
    set xpc [expr {$XI - 0.26}]
    patch poly $xpc $ypc 0.15 0.15
    patch polycont $xpc $ypc 0.08 0.08
    patch metal1 $xpc $ypc 0.15 0.17
    lane $ypc [expr {$xpc - 0.15}] [expr {$T6 + 0.15}]
    via1 $T6 $ypc h v

    # Drop the sense nodes and BLB
    strip_via $a2 1 $T4
    strip_via $a1 0 $T4
    strip_via $b2 0 $T3
    strip_via $b1 1 $T3
    set xblb [expr {$P - $BLX}]
    strip_via $b2 1 $xblb
    strip_via $b1 0 $xblb

    # Bring BL straight out to the left over the gate bar
    strip_via $a2 0 $BLX
    strip_via $a1 1 $BLX

    # Place the top dummy and well ties
    set dt [place $G(isodum) l $XI [expr {[dict get $a1 y1] + 0.25}]]
    set yt [expr {[dict get $dt y1] + 0.3}]
    rect metal1 [expr {[dict get $dt pc] - 0.08}] [expr {[sy $dt 0] - 0.13}] [dict get $dt xs0] [expr {[sy $dt 1] + 0.13}]
    rect metal1 [dict get $dt xs0] [sy $dt 1] [dict get $dt xs1] [expr {$yt + 0.15}]
    tie_row $P nsd nsc $yt 0.24
    rect metal1 0 $yV 0.16 [expr {$yt + 0.15}]
    stack 1.0 [expr {$yt + 0.15}]
    stack [expr {$P - 1.0}] [expr {$yt + 0.15}]
    rail VA [expr {$yt + 0.15}]
    set height [expr {ceil(($yt + 0.3 + 0.4) * 10) / 10.0}]
    rect nwell 0 $nwTop $P $height

    # Run SAE up to the quad
    track $T6 [expr {$saeHigh - 0.15}] [expr {$ypc + 0.15}]

    # Run the sense tracks
    track $T3 [expr {$ySenseb - 0.1}] [expr {[sy $b1 1] + 0.15}]
    track $T4 [expr {$ySense - 0.15}] [expr {[sy $a1 0] + 0.15}]

    # Run the bitlines from the top edge
    track $BLX [expr {[sy $a2 0] - 0.15}] $height
    track $xblb [expr {[sy $b2 1] - 0.15}] $height

    # Pass D through
    track $c 0 $height

    # Label the ports
    port_label Q metal2 [expr {$QP - 0.1}] 0 [expr {$QP + 0.1}] 0.5
    port_label BL metal2 [expr {$BLX - 0.1}] [expr {$height - 0.3}] [expr {$BLX + 0.1}] $height
    port_label BLB metal2 [expr {$xblb - 0.1}] [expr {$height - 0.3}] [expr {$xblb + 0.1}] $height
    set done {}
    foreach {net y} $rails {
        if {[lsearch $done $net] >= 0} continue
        lappend done $net
        port_label $net metal3 0 [expr {$y - 0.12}] $P [expr {$y + 0.12}]
    }

    box values 0 0 ${P}um ${height}um
    puts "lds_sense: P $P, height $height um"
    set listed {}
    foreach {net y} $rails {lappend listed $net [format %.3f $y]}
    puts "lds_sense: metal3 lines $listed"
    return $height
}

# draw lds_sense from scratch at pitch P
proc draw_sense {P BLX} {
    file delete -force lds_sense.mag
    return [lds_sense::draw $P $BLX]
}
