# lds_column

set here [file dirname [file normalize [info script]]]
source [file join $here lds_bitcell.tcl]
source [file join $here lds_prewr.tcl]
source [file join $here lds_railsw.tcl]
source [file join $here lds_sense.tcl]

set pitch $lds_bitcell::pitch
set blx 0.40
set out [file normalize [expr {[info exists ::env(LDS_OUT)] ? $::env(LDS_OUT) : "build/layout"}]]

# start from an empty folder
# Magic reopens a .mag left by an earlier run and paints over it.
file delete -force $out
file mkdir $out
cd $out

# draw the blocks
# The sense amplifier takes its bitlines 0.1 um further in, where its Metal1 lanes to the
# bitline vias clear its Va strap on the edge; they meet the precharge block's lines in an
# overlap at the boundary.
puts "lds_column: drawing the sense amplifier"
set sense_height [draw_sense $pitch [expr {$blx + 0.1}]]
puts "lds_column: drawing the precharge and write driver"
set prewr_height [draw_prewr $pitch $blx]
puts "lds_column: drawing the cell-supply switches"
set railsw_height [draw_railsw $pitch $blx]
puts "lds_column: drawing the cells"
lds_bitcell::draw_cell
lds_bitcell::draw_tap
lds_bitcell::draw_array
set array_height [expr {2 * $lds_bitcell::tap_height + $lds_bitcell::rows * $lds_bitcell::height}]

# find the Metal3 lines that the straps join, from the bottom of each block
proc label_y {name label} {
    load $name -silent
    select clear
    box values 0 0 0 0
    findlabel $label
    lassign [box values] x1 y1 x2 y2
    return [expr {round(($y1 + $y2) * 100.0) / 200.0}]
}
puts "lds_column: heights $sense_height $prewr_height $railsw_height $array_height"
foreach {var cell label} {
    sense_va lds_sense VA  sense_vss lds_sense VSS  sense_sae lds_sense SAE
    prewr_va lds_prewr VA  prewr_vss lds_prewr VSS  prewr_pre_b lds_prewr PRE_B  prewr_wde lds_prewr WDE
    railsw_va lds_railsw VA  railsw_vmax lds_railsw VMAX  railsw_gmax lds_railsw GMAX  railsw_gva lds_railsw GVA
} {
    set $var [label_y $cell $label]
    puts "lds_column: $label of $cell at [set $var] um"
}

# stack the blocks
# The cells sit 0.7 um above the switches, so that the switches' well, which spans the slice
# at their top edge, stays apart from the cells' well (NW.b) and from the tap row's substrate
# ties. Magic's extraction loses the body of every pull-up where the two wells merge.
set spacer 0.7
load lds_column -silent
set y 0
foreach name {lds_sense lds_prewr lds_railsw lds_array} height [list $sense_height $prewr_height $railsw_height $array_height] {
    if {$name eq "lds_array"} {
        set y [expr {$y + $spacer}]
    }
    box values 0 0 0 0
    getcell $name child 0 0 parent 0 ${y}um
    set base($name) $y
    set y [expr {$y + $height}]
}
set top $y

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# join the sense amplifier's bitlines to the precharge block's
set joint $base(lds_prewr)
paint_box metal2 [expr {$blx - 0.10}] [expr {$joint - 0.30}] [expr {$blx + 0.20}] [expr {$joint + 0.30}]
paint_box metal2 [expr {$pitch - $blx - 0.20}] [expr {$joint - 0.30}] [expr {$pitch - $blx + 0.10}] [expr {$joint + 0.30}]

# bridge the gap under the cells with the vertical lines
set gap_bottom [expr {$base(lds_array) - $spacer}]
foreach x [list $blx [expr {$pitch / 2}] [expr {$pitch - $blx}]] {
    paint_box metal2 [expr {$x - 0.10}] $gap_bottom [expr {$x + 0.10}] $base(lds_array)
}

# join the supply lines of the blocks
# A Metal4 strap for each supply with a via on every Metal3 line of its net, so that the
# slice is whole on its own and does not lean on the well or the neighbouring slices.
set straps [list \
    VMAX 0.90 [list lds_railsw $railsw_vmax lds_array 0.85 lds_array [expr {$array_height - 0.85}]] \
    VA   1.45 [list lds_sense $sense_va lds_prewr $prewr_va lds_railsw $railsw_va] \
    VSS  3.10 [list lds_sense $sense_vss lds_prewr $prewr_vss lds_array 0.40 lds_array [expr {$array_height - 0.40}]]]
foreach {net x lines} $straps {
    set ys {}
    foreach {block offset} $lines {
        lappend ys [expr {$base($block) + $offset}]
    }
    set ys [lsort -real $ys]
    paint_box metal4 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.15}]
    foreach yv $ys {
        paint_box via3 [expr {$x - 0.10}] [expr {$yv - 0.10}] [expr {$x + 0.10}] [expr {$yv + 0.10}]
    }
}

# label the ports
# Each label sits on a small piece of its own metal in the top cell, over the block's wire.
proc port_at {name layer x y} {
    box values [expr {$x - 0.05}]um [expr {$y - 0.05}]um [expr {$x + 0.05}]um [expr {$y + 0.05}]um
    paint $layer
    label $name c $layer
    port make
}
set array_base $base(lds_array)
port_at BL metal2 $blx [expr {$top - 0.10}]
port_at BLB metal2 [expr {$pitch - $blx}] [expr {$top - 0.10}]
port_at VMC metal2 [expr {$pitch / 2}] [expr {$top - 0.10}]
port_at VSSC metal3 0.20 [expr {$array_base + $lds_bitcell::tap_height}]
for {set i 0} {$i < $lds_bitcell::rows} {incr i} {
    port_at WL$i metal3 0.20 [expr {$array_base + $lds_bitcell::tap_height + $i * $lds_bitcell::height + 0.60}]
}
port_at PRE_B metal3 0.20 [expr {$base(lds_prewr) + $prewr_pre_b}]
port_at WDE metal3 0.20 [expr {$base(lds_prewr) + $prewr_wde}]
port_at SAE metal3 0.20 [expr {$base(lds_sense) + $sense_sae}]
port_at GMAX metal3 0.20 [expr {$base(lds_railsw) + $railsw_gmax}]
port_at GVA metal3 0.20 [expr {$base(lds_railsw) + $railsw_gva}]
port_at D metal2 [expr {$pitch / 2}] 0.10
port_at Q metal2 [expr {$pitch / 2 + 0.6}] 0.10
port_at VA metal3 0.20 [expr {$base(lds_prewr) + $prewr_va}]
port_at VMAX metal3 0.20 [expr {$array_base + 0.85}]
port_at VSS metal3 0.20 [expr {$array_base + 0.40}]
save lds_column

# write the layout
gds write lds_column.gds
puts "lds_column: [format %.2f $pitch] x [format %.2f $top] um, wrote [file join $out lds_column.gds]"
quit -noprompt
