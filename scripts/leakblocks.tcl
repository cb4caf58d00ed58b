#!/usr/bin/env tclsh
# Per-block leakage netlist writer

if {[llength $argv] != 2} {
    puts stderr "usage: leakblocks.tcl CELLS OUTPUT"
    puts stderr "  CELLS holds lds_macro.sp and lds_column.sp; OUTPUT is the netlist to write"
    exit 2
}
lassign $argv cells output
source [file join [file dirname [file normalize [info script]]] text.tcl]

# Read a netlist with its continuation lines joined
proc joined {path} {
    set text [read_text $path netlist]
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Name the block of a macro instance
proc group {name} {
    switch -regexp -- $name {
        {^XCTRL$} { return ctrl }
        {^XVAD$} { return vadet }
        {^XV(MC|WL)$} { return supsel }
        {^XVWS\d+$} { return vwlsw }
        {^XDEC$} { return rowdec }
        {^XWD\d+$} { return wldrv }
        {^XCOL\d+$} { return column }
        {^XW\d+$} { return wires }
        default { return "" }
    }
}

# Write the column with each block on its own supplies
# Every instance of the column must be recognised, because one that is copied unchanged
# would sit on supply nets that the split column no longer has.
proc split_column {lines} {
    set header ""
    set body {}
    set cells 0
    set counts [dict create XSW 0 XPW 0 XSA 0]
    foreach line $lines {
        if {[regexp {^\.subckt lds_column (.*) VA VMAX VSS$} $line -> pins]} {
            set header ".subckt lds_column_split $pins VA_SW VMAX_SW VA_PW VA_SA VMAX_CELL VSS"
        } elseif {[regexp {^XC(\d+) BL BLB (WL\d+) VMC VMAX VSSC VSS lds_bitcell$} $line -> row wordline]} {
            lappend body "XC$row BLC BLBC $wordline VMCC VMAX_CELL VSSC VSS lds_bitcell"
            incr cells
        } elseif {[regexp {^XSW (\S+ \S+ \S+) VA VMAX lds_railsw$} $line -> nodes]} {
            lappend body "XSW $nodes VA_SW VMAX_SW lds_railsw"
            dict incr counts XSW
        } elseif {[regexp {^XPW (.*) VA VSS lds_prewr$} $line -> nodes]} {
            lappend body "XPW $nodes VA_PW VSS lds_prewr"
            dict incr counts XPW
        } elseif {[regexp {^XSA BL BLB (.*) VA VSS lds_sense$} $line -> nodes]} {
            lappend body "XSA BLS BLBS $nodes VA_SA VSS lds_sense"
            dict incr counts XSA
        } elseif {[string match {[Xx]*} $line]} {
            error "column instance not recognised: $line"
        }
    }
    if {$header eq ""} {
        error "no .subckt lds_column line ending in VA VMAX VSS"
    }
    if {$cells != 16} {
        error "column has $cells bitcells, expected 16"
    }
    dict for {name count} $counts {
        if {$count != 1} {
            error "column has $count instances $name, expected 1"
        }
    }
    return [concat [list $header "VTBL BL BLC 0" "VTBLB BLB BLBC 0" "VTMC VMC VMCC 0" \
        "VTSL BL BLS 0" "VTSLB BLB BLBS 0"] $body [list .ends]]
}

# Write the macro with each block on its own supplies
proc split_macro {lines} {
    set body {}
    set seen [dict create]
    foreach line $lines {
        if {[string match ".*" $line] || ![regexp {^(X\w+) (.*) (\w+)$} $line -> name nodes_text cell]} {
            if {[string match {[Xx]*} $line]} {
                error "macro instance not parsed: $line"
            }
            continue
        }
        set block [group $name]
        set nodes [regexp -all -inline {\S+} $nodes_text]
        switch -- $block {
            "" {
                error "macro instance $name has no block"
            }
            wires {
                if {[lsearch -exact $nodes VA] >= 0 || [lsearch -exact $nodes VMAX] >= 0} {
                    error "wire load $name sits on a supply"
                }
                lappend body $line
            }
            column {
                if {[lrange $nodes end-2 end] ne {VA VMAX VSS}} {
                    error "column $name does not end in VA VMAX VSS"
                }
                set nodes [lrange $nodes 0 end-3]
                lappend body "$name [join $nodes] va_sw vmax_sw va_pw va_sa vmax_cell VSS lds_column_split"
            }
            vwlsw {
                if {[lrange $nodes 2 4] ne {VWL VA VMAX}} {
                    error "word-line supply switch $name is not on VWL VA VMAX"
                }
                set nodes [lreplace $nodes 2 4 VWL_SW va_vwlsw vmax_vwlsw]
                lappend body "$name [join $nodes] $cell"
            }
            wldrv {
                if {[lrange $nodes 4 5] ne {VWL VA}} {
                    error "word-line driver $name is not on VWL VA"
                }
                set nodes [lreplace $nodes 4 5 VWL_WD va_wldrv]
                lappend body "$name [join $nodes] $cell"
            }
            default {
                set mapped {}
                foreach node $nodes {
                    switch -- $node {
                        VA { lappend mapped va_$block }
                        VMAX { lappend mapped vmax_$block }
                        default { lappend mapped $node }
                    }
                }
                lappend body "$name [join $mapped] $cell"
            }
        }
        dict incr seen $block
    }
    foreach {block expected} {ctrl 1 vadet 1 supsel 2 rowdec 1 wldrv 16 column 16} {
        set count [expr {[dict exists $seen $block] ? [dict get $seen $block] : 0}]
        if {$count != $expected} {
            error "macro has $count instances of $block, expected $expected"
        }
    }
    if {![dict exists $seen vwlsw]} {
        error "macro has no word-line supply switch"
    }
    set header [list \
        ".subckt lds_macro_split CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 TM_NOASSIST" \
        "+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 va_ctrl vmax_ctrl va_vadet vmax_vadet vmax_supsel" \
        "+ va_vwlsw vmax_vwlsw va_rowdec va_wldrv va_sw vmax_sw va_pw va_sa vmax_cell VSS"]
    return [concat $header $body [list "VTVWL VWL_SW VWL 0" "VTVWD VWL VWL_WD 0" .ends]]
}

# Write the netlist
puts "leakblocks: reading $cells"
if {[catch {
    set column [split_column [joined [file join $cells lds_column.sp]]]
    set macro [split_macro [joined [file join $cells lds_macro.sp]]]
} message]} {
    puts stderr "leakblocks: $message"
    exit 1
}
file mkdir [file dirname $output]
set channel [open $output w]
puts $channel "* per-block standby leakage netlist (written by scripts/leakblocks.tcl)"
puts $channel ""
puts $channel [join $column \n]
puts $channel ""
puts $channel [join $macro \n]
close $channel
puts "leakblocks: wrote $output"
