# Cell preset writer tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root scripts preset.tcl]
set failures 0

source [file join $root tests report.tcl]

# Run the writer and return its exit status and output
proc write_presets {script args} {
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $status $output]
}

# Extracted names, one word a row with column 1 high in row 0 and column 0 high in row 15
puts "case  preset_extracted"
lassign [write_presets $script xmac 0002,0,0,0,0,0,0,0,0,0,0,0,0,0,0,0001] status output
set lines [split $output \n]
report "preset_extracted exit" [expr {$status == 0}] "exit status $status"
report "preset_extracted rows" [expr {[llength [lsearch -all $lines .ic*]] == 16}] "[llength [lsearch -all $lines .ic*]] .ic lines, expected 16"
set row0 [lindex [lsearch -all -inline $lines .ic*] 0]
report "preset_extracted high" [expr {[string first {v(xmac.xcol1.xc0_q)={vdd} v(xmac.xcol1.xc0_qb)=0} $row0] >= 0}] "row 0: [string range $row0 0 120]"
report "preset_extracted low" [expr {[string first {v(xmac.xcol0.xc0_q)=0 v(xmac.xcol0.xc0_qb)={vdd}} $row0] >= 0}] "row 0: [string range $row0 0 120]"
set row15 [lindex [lsearch -all -inline $lines .ic*] 15]
report "preset_extracted last row" [expr {[string first {v(xmac.xcol0.xc15_q)={vdd}} $row15] >= 0 && [string first {v(xmac.xcol1.xc15_q)=0} $row15] >= 0}] "row 15: [string range $row15 0 120]"

# Schematic names
puts "case  preset_schematic"
lassign [write_presets $script -schematic xmac 0001] status output
report "preset_schematic exit" [expr {$status == 0}] "exit status $status"
report "preset_schematic names" [expr {[string first {v(xmac.xcol0.xc3.q)={vdd} v(xmac.xcol0.xc3.qb)=0} $output] >= 0 && [string first "_q" $output] < 0}] "output: [string range $output 0 160]"

# Refuse a word that is not a 16-bit hex word, and a wrong count of words
foreach {name words expected} {
    preset_bad_word 1g00 "not a 16-bit hex word: 1g00"
    preset_word_count aaaa,5555 "expected 1 or 16 words, got 2"
} {
    puts "case  $name"
    lassign [write_presets $script xmac $words] status output
    report "$name exit" [expr {$status != 0}] "exit status $status"
    report "$name cause" [expr {[string first $expected $output] >= 0}] "output: $output"
}

if {$failures > 0} {
    puts "preset tests: $failures failed"
    exit 1
}
puts "preset tests: all passed"
