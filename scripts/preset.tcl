#!/usr/bin/env tclsh
# Cell preset writer

# check arguments
if {[llength $argv] != 2} {
    puts stderr "usage: preset.tcl INSTANCE WORDS"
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
puts "* cell presets for $instance: [join $words ,] (written by scripts/preset.tcl)"
set vhigh "{vdd}"
for {set row 0} {$row < 16} {incr row} {
    set value [scan [lindex $words $row] %x]
    set terms {}
    for {set column 0} {$column < 16} {incr column} {
        set cell "$instance.xcol$column.xc$row"
        if {($value >> $column) & 1} {
            lappend terms "v($cell.q)=$vhigh" "v($cell.qb)=0"
        } else {
            lappend terms "v($cell.q)=0" "v($cell.qb)=$vhigh"
        }
    }
    puts ".ic [join $terms { }]"
}
