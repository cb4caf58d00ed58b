# Per-block leakage netlist tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root scripts leakblocks.tcl]
set cases [file join $root tests cases]
set output [file join $root build tests leakblocks.inc]
set failures 0

source [file join $root tests report.tcl]
source [file join $root scripts text.tcl]

# Run the writer and return its exit status and messages
proc write_netlist {script cells output} {
    file delete $output
    set status [catch {exec [info nameofexecutable] $script $cells $output 2>@1} messages]
    return [list $status $messages]
}

# Read the written netlist
proc netlist_lines {path} {
    if {![file exists $path]} {
        return {}
    }
    return [split [read_text $path] \n]
}

# Split the design's own cells
puts "case  leakblocks_design"
lassign [write_netlist $script [file join $root cells] $output] status messages
report "leakblocks_design exit" [expr {$status == 0}] "exit status $status"
set lines [netlist_lines $output]
set cells [llength [lsearch -all -regexp $lines {^XC\d+ BLC BLBC WL\d+ VMCC VMAX_CELL VSSC VSS lds_bitcell$}]]
report "leakblocks_design cells" [expr {$cells == 16}] "$cells bitcells behind the ammeters, expected 16"
set columns [llength [lsearch -all -regexp $lines {^XCOL\d+ .* lds_column_split$}]]
report "leakblocks_design columns" [expr {$columns == 16}] "$columns split columns, expected 16"
set shared {}
foreach line $lines {
    if {[string match {X*} $line] && ([lsearch -exact $line VA] >= 0 || [lsearch -exact $line VMAX] >= 0)} {
        lappend shared [lindex $line 0]
    }
}
report "leakblocks_design supplies" [expr {[llength $shared] == 0}] "instances on an unsplit supply: [llength $shared] [lrange $shared 0 4]"

# Refuse an instance that the writer does not know
foreach {name expected} {
    leakblocks_column_extra "column instance not recognised: XKP"
    leakblocks_macro_stray "macro instance XSPARE has no block"
    leakblocks_absent "no netlist"
} {
    puts "case  $name"
    lassign [write_netlist $script [file join $cases $name] $output] status messages
    report "$name exit" [expr {$status != 0}] "exit status $status"
    report "$name cause" [expr {[string first $expected $messages] >= 0}] "messages: [string map {\n { | }} $messages]"
    report "$name no netlist" [expr {![file exists $output]}] "netlist written: [file exists $output]"
}

if {$failures > 0} {
    puts "leakblocks tests: $failures failed"
    exit 1
}
puts "leakblocks tests: all passed"
