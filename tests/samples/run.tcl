# Sample statistics tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
set script [file join $root scripts samples.tcl]
set cases [file join $root tests cases]
set failures 0

# Run the summary and collect its table rows by group
proc run_summary {script arguments} {
    set status [catch {exec [info nameofexecutable] $script {*}$arguments 2>@1} output]
    set rows [dict create]
    foreach line [split $output "\n"] {
        set cells [lmap cell [split [string trim $line |] |] {string trim $cell}]
        if {[llength $cells] == 7 && [string is integer -strict [lindex $cells 1]]} {
            dict set rows [lindex $cells 0] [lrange $cells 1 end]
        }
    }
    return [list $status $rows $output]
}

source [file join $root tests report.tcl]

# Known answers
# Group a rises and group b does not, so the extreme samples sit at different places in each,
# and the sigmas differ by a factor of 2.
puts "case  samples_good"
lassign [run_summary $script [list [file join $cases samples_good] snm snm_mv 3]] status rows output
report "samples_good exit" [expr {$status == 0}] $output
set known {
    a {3 110.0 10.00 80.0 {100.0 (1)} {120.0 (3)}}
    b {3 110.0 20.00 50.0 {90.0 (2)} {130.0 (1)}}
}
foreach {group expected} $known {
    if {![dict exists $rows $group]} {
        report "samples_good $group" 0 "no row"
        continue
    }
    set got [dict get $rows $group]
    report "samples_good $group" [expr {$got eq $expected}] "got $got, expected $expected"
}

# Inputs that must fail
set bad {
    samples_missing {snm snm_mv}
    samples_garbled {snm snm_mv}
    samples_twice   {snm snm_mv}
    samples_good    {snm snm_mv 4}
    samples_good    {wm wm_mv}
    samples_absent  {snm snm_mv}
}
foreach {case arguments} $bad {
    puts "case  $case $arguments"
    lassign [run_summary $script [list [file join $cases $case] {*}$arguments]] status rows output
    report "$case [join $arguments]" [expr {$status != 0 && [dict size $rows] == 0}] \
        "exit status $status, [dict size $rows] rows"
}

# Summary
if {$failures} {
    puts "samples tests: $failures failed"
    exit 1
}
puts "samples tests: all passed"
