# lds_bitcell and lds_array

namespace eval lds_bitcell {
    variable pitch 4.0
    variable height 1.2
    variable tap_height 1.4
    variable rows 16
}

# paint one box in um
proc lds_bitcell::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# paint a box and its image under the half-turn about the cell centre
proc lds_bitcell::pair {layer x1 y1 x2 y2} {
    variable pitch
    variable height
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {$pitch - $x2}] [expr {$height - $y2}] \
        [expr {$pitch - $x1}] [expr {$height - $y1}]
}

# draw one generated device into its own cell
proc lds_bitcell::device {name type params} {
    load $name -silent
    box values 0 0 0 0
    set all [dict merge [sg13g2::${type}_defaults] \
        {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0} $params]
    sg13g2::${type}_draw $all
    save $name
}

# place a cell with its origin at x y (um)
proc lds_bitcell::place {name orient x y} {
    box values 0 0 0 0
    getcell $name $orient child 0 0 parent ${x}um ${y}um
}

proc lds_bitcell::draw_cell {} {
    variable pitch
    variable height

    # generate devices
    # The access device takes its contacts 0.03 um further out so that its bitline and
    # storage contacts land on the shared edge and on the pull-down's storage contact.
    device lds_bitcell_pg sg13_lv_nmos {w 0.20 l 0.13 gate_to_diffcont 0.25}
    device lds_bitcell_pd sg13_lv_nmos {w 0.25 l 0.13}
    device lds_bitcell_pu sg13_lv_pmos {w 0.15 l 0.50}

    load lds_bitcell -silent
    box values 0 0 0 0

    # place devices, gates horizontal
    foreach {name x y} {lds_bitcell_pg 0.40 0.315 lds_bitcell_pd 0.40 0.915 lds_bitcell_pu 1.50 0.73} {
        place $name 90 $x $y
        place $name 90 [expr {$pitch - $x}] [expr {$height - $y}]
    }

    # n-well stripe
    rect nwell 0.95 0 [expr {$pitch - 0.95}] $height

    # word-line poly and its contact
    pair poly 0.40 0.25 1.00 0.38
    pair poly 0.70 0.165 1.00 0.465
    pair pc 0.77 0.235 0.93 0.395

    # inverter gates
    pair poly 0.40 0.85 1.50 0.98

    # cross-couple contacts on the far gate
    pair poly 1.94 0.15 2.24 0.45
    pair poly 2.20 0.22 2.30 0.45
    pair pc 2.01 0.22 2.17 0.38

    # storage node straps
    pair m1 0.295 0.60 1.605 0.78
    pair m1 1.395 0.11 1.605 0.78
    pair m1 1.50 0.22 2.17 0.38
    pair m1 2.01 0.17 2.17 0.43

    # bitline contact to Metal2
    pair m1 0.295 -0.215 0.505 0.215
    pair via1 0.30 -0.10 0.50 0.10
    pair m2 0.30 0 0.50 $height

    # word line to Metal3
    pair m1 0.72 0.16 1.095 0.42
    pair via1 0.85 0.215 1.05 0.415
    pair m2 0.825 0.165 1.075 0.745
    pair via2 0.85 0.50 1.05 0.70
    rect m3 0 0.50 $pitch 0.70

    # pull-down source rail
    pair m1 0.295 1.095 1.095 1.305
    pair via1 0.85 1.10 1.05 1.30
    pair m2 0.795 0.965 1.105 1.435
    pair via2 0.85 1.10 1.05 1.30
    rect m3 0 -0.10 $pitch 0.10
    rect m3 0 [expr {$height - 0.10}] $pitch [expr {$height + 0.10}]

    # cell supply to the middle Metal2 line
    pair m1 1.395 0.985 1.605 1.415
    pair via1 1.40 1.10 1.60 1.30
    pair m2 1.35 1.10 2.10 1.30
    rect m2 [expr {$pitch / 2 - 0.10}] 0 [expr {$pitch / 2 + 0.10}] $height

    save lds_bitcell
}

# tap row: ptap on VSS under the pull-downs, ntap on VMAX in the well
proc lds_bitcell::draw_tap {} {
    variable pitch
    variable tap_height
    set right [expr {$pitch}]

    load lds_bitcell_tap -silent
    box values 0 0 0 0

    # substrate ties
    foreach {x1 x2 cx vx} [list 0.15 0.70 0.40 0.95 [expr {$right - 0.70}] [expr {$right - 0.15}] \
                               [expr {$right - 0.40}] [expr {$right - 0.95}]] {
        rect psd $x1 0.20 $x2 0.60
        rect psc [expr {$cx - 0.08}] 0.32 [expr {$cx + 0.08}] 0.48
        rect m1 [expr {min($cx, $vx) - 0.15}] 0.25 [expr {max($cx, $vx) + 0.15}] 0.55
        rect via1 [expr {$vx - 0.10}] 0.30 [expr {$vx + 0.10}] 0.50
        rect m2 [expr {$vx - 0.15}] 0.15 [expr {$vx + 0.15}] 0.65
        rect via2 [expr {$vx - 0.10}] 0.30 [expr {$vx + 0.10}] 0.50
    }
    rect m3 0 0.30 $pitch 0.50

    # well tie
    rect nwell 0.95 0 [expr {$pitch - 0.95}] $tap_height
    rect nsd 1.20 0.70 1.80 1.00
    rect nsc 1.42 0.77 1.58 0.93
    rect m1 1.35 0.70 1.65 1.00
    rect via1 1.40 0.75 1.60 0.95
    rect m2 1.35 0.60 1.65 1.10
    rect via2 1.40 0.75 1.60 0.95
    rect m3 0 0.75 $pitch 0.95

    # vertical lines pass through
    foreach x [list 0.40 [expr {$pitch / 2}] [expr {$pitch - 0.40}]] {
        rect m2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $tap_height
    }

    save lds_bitcell_tap
}

proc lds_bitcell::draw_array {} {
    variable pitch
    variable height
    variable tap_height
    variable rows
    set top [expr {2 * $tap_height + $rows * $height}]

    load lds_array -silent
    box values 0 0 0 0

    # tap rows and cells
    place lds_bitcell_tap 0 0 0
    place lds_bitcell_tap v 0 $top
    for {set i 0} {$i < $rows} {incr i} {
        set y [expr {$tap_height + $i * $height}]
        if {$i % 2 == 0} {
            place lds_bitcell 0 0 $y
        } else {
            place lds_bitcell v 0 [expr {$y + $height}]
        }
    }

    # join the pull-down source lines
    # Metal2 has no free track in the cell, so the VSSC lines meet on a Metal4 strap.
    set mid [expr {$pitch / 2}]
    rect m4 [expr {$mid - 0.15}] [expr {$tap_height - 0.10}] [expr {$mid + 0.15}] [expr {$top - $tap_height + 0.10}]
    for {set k 0} {$k <= $rows} {incr k} {
        set y [expr {$tap_height + $k * $height}]
        rect via3 [expr {$mid - 0.10}] [expr {$y - 0.10}] [expr {$mid + 0.10}] [expr {$y + 0.10}]
    }

    # lines under the port labels
    foreach x [list 0.40 $mid [expr {$pitch - 0.40}]] {
        rect m2 [expr {$x - 0.10}] 0 [expr {$x + 0.10}] $top
    }
    foreach y [list 0.40 0.85 [expr {$top - 0.40}] [expr {$top - 0.85}]] {
        rect m3 0 [expr {$y - 0.10}] $pitch [expr {$y + 0.10}]
    }
    for {set k 0} {$k <= $rows} {incr k} {
        set y [expr {$tap_height + $k * $height}]
        rect m3 0 [expr {$y - 0.10}] $pitch [expr {$y + 0.10}]
    }
    for {set i 0} {$i < $rows} {incr i} {
        set y [expr {$tap_height + $i * $height + 0.60}]
        rect m3 0 [expr {$y - 0.10}] $pitch [expr {$y + 0.10}]
    }

    # label ports
    foreach {name x y layer} [list \
        BL 0.40 0.10 m2  BLB [expr {$pitch - 0.40}] 0.10 m2  VMC $mid 0.10 m2 \
        VSS 0.20 0.40 m3  VMAX 0.20 0.85 m3  VSSC 0.20 $tap_height m3] {
        box values ${x}um ${y}um ${x}um ${y}um
        label $name c $layer
    }
    for {set i 0} {$i < $rows} {incr i} {
        set y [expr {$tap_height + $i * $height + 0.60}]
        box values 0.20um ${y}um 0.20um ${y}um
        label WL$i c m3
    }

    save lds_array
}
