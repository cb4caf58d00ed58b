# Run-time table tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root scripts cputime.tcl]
set cases [file join $root tests cases]
set failures 0

source [file join $root tests report.tcl]

# Run the table and collect its rows by bench
proc run_table {script folder} {
    set status [catch {exec [info nameofexecutable] $script $folder 2>@1} output]
    set rows [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\S+)\s+(\d+)\s+(\d+)\s+(\d+)$} $line -> bench runs sum longest]} {
            dict set rows $bench [list $runs $sum $longest]
        }
        if {[regexp {^total\s+(\d+)$} $line -> sum]} {
            dict set rows total $sum
        }
    }
    return [list $status $rows $output]
}

# Known answers
# alpha's second run printed two times, of which the last counts, so alpha sums to 31 s with
# a longest run of 20 s; a table that took the first line would give 14 s
puts "case  cputime_good"
lassign [run_table $script [file join $cases cputime_good spec]] status rows output
report "cputime_good exit" [expr {$status == 0}] "exit status $status"
foreach {key expected} {alpha {2 31 20} beta {1 5 5} total 36} {
    set got [expr {[dict exists $rows $key] ? [dict get $rows $key] : "none"}]
    report "cputime_good $key" [expr {$got eq $expected}] "got $got, expected $expected"
}

# A run without a time fails the table
puts "case  cputime_missing"
lassign [run_table $script [file join $cases cputime_missing spec]] status rows output
report "cputime_missing exit" [expr {$status != 0}] "exit status $status"

# A missing folder fails
puts "case  cputime_absent"
lassign [run_table $script [file join $cases cputime_absent spec]] status rows output
report "cputime_absent exit" [expr {$status != 0}] "exit status $status"

if {$failures > 0} {
    puts "cputime tests: $failures failed"
    exit 1
}
puts "cputime tests: all passed"
