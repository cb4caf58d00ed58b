#!/usr/bin/env tclsh
# CPU time of each bench of a signoff run

if {[llength $argv] != 1} {
    puts stderr "usage: cputime.tcl FOLDER"
    puts stderr "  FOLDER holds one folder a bench with one folder a run, such as build/signoff/lipdualsupplysram/spec"
    exit 2
}
set folder [lindex $argv 0]
source [file join [file dirname [file normalize [info script]]] text.tcl]
if {![file isdirectory $folder]} {
    puts stderr "cputime.tcl: no folder $folder"
    exit 1
}

# Read the analysis time that one run printed
# Every deck ends with `rusage time`; a run that stopped early still prints it, and a run
# without it makes the whole table fail rather than count as zero.
proc run_seconds {run} {
    set text [read_text [file join $run run.log] "run log"]
    set values {}
    foreach line [split $text "\n"] {
        if {[regexp {^Total analysis time \(seconds\) = (\S+)} $line -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "$run: no analysis time printed"
    }
    set value [lindex $values end]
    if {![string is double -strict $value]} {
        error "$run: analysis time '$value' is not a number"
    }
    return $value
}

# Sum each bench over its runs
set total 0.0
set failed 0
puts [format "%-12s %6s %10s %10s" bench runs cpu_s longest_s]
foreach bench [lsort [glob -nocomplain -type d -directory $folder *]] {
    set runs [glob -nocomplain -type d -directory $bench *]
    if {[llength $runs] == 0} {
        continue
    }
    set sum 0.0
    set longest 0.0
    foreach run $runs {
        if {[catch {run_seconds $run} seconds]} {
            puts stderr "cputime.tcl: $seconds"
            incr failed
            continue
        }
        set sum [expr {$sum + $seconds}]
        if {$seconds > $longest} {
            set longest $seconds
        }
    }
    set total [expr {$total + $sum}]
    puts [format "%-12s %6d %10.0f %10.0f" [file tail $bench] [llength $runs] $sum $longest]
}
puts [format "%-12s %6s %10.0f" total "" $total]
if {$failed > 0} {
    puts stderr "cputime.tcl: $failed runs gave no analysis time"
    exit 1
}
