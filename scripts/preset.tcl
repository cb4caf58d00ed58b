#!/usr/bin/env tclsh
# Cell preset writer

# check arguments
# The drawn column is simulated from its flat extraction, where the cell x of column c is
# reached as xcolC.xcR_q; -schematic writes the hierarchical names of the schematic column.
set naming extracted
if {[lindex $argv 0] eq "-schematic"} {
    set naming schematic
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 2} {
    puts stderr "usage: preset.tcl ?-schematic? INSTANCE WORDS"
    puts stderr "  WORDS is one hex word for every row, or 16 words separated by commas (row 0 first)"
    exit 2
}
lassign $argv instance spec
set words [split $spec ,]
if {[llength $words] == 1} {
    set words [lrepeat 16 [lindex $words 0]]
}
if {[llength $words] != 16} {
    puts stderr "preset.tcl: expected 1 or 16 words, got [llength $words]"
    exit 2
}
foreach word $words {
    if {![regexp {^[0-9a-fA-F]{1,4}$} $word]} {
        puts stderr "preset.tcl: not a 16-bit hex word: $word"
        exit 2
    }
}

# write one .ic line per row
puts "* cell presets for $instance, $naming column: [join $words ,] (written by scripts/preset.tcl)"
set vhigh "{vdd}"
for {set row 0} {$row < 16} {incr row} {
    set value [scan [lindex $words $row] %x]
    set terms {}
    for {set column 0} {$column < 16} {incr column} {
        if {$naming eq "extracted"} {
            set q "$instance.xcol$column.xc${row}_q"
            set qb "$instance.xcol$column.xc${row}_qb"
        } else {
            set q "$instance.xcol$column.xc$row.q"
            set qb "$instance.xcol$column.xc$row.qb"
        }
        if {($value >> $column) & 1} {
            lappend terms "v($q)=$vhigh" "v($qb)=0"
        } else {
            lappend terms "v($q)=0" "v($qb)=$vhigh"
        }
    }
    puts ".ic [join $terms { }]"
}
