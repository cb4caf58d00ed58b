#!/usr/bin/env tclsh
# Sample statistics of a signoff sim run

# check arguments
if {[llength $argv] < 3 || [llength $argv] > 4} {
    puts stderr "usage: samples.tcl FOLDER BENCH FIGURE ?SAMPLES?"
    puts stderr "  FOLDER is the --out folder of signoff sim; SAMPLES, if given, is the count every group must hold"
    exit 2
}
lassign $argv folder bench figure expected
source [file join [file dirname [file normalize [info script]]] text.tcl]
set runs [file join $folder spec $bench]
if {![file isdirectory $runs]} {
    puts stderr "samples.tcl: no runs of $bench under $folder"
    exit 1
}

# Read the figure of one run from its logs
# A run must print the figure exactly once, as a plain number, or the whole summary fails.
proc read_figure {run figure} {
    set values {}
    foreach log {run.log post.log} {
        set path [file join $run $log]
        if {![file exists $path]} {
            continue
        }
        set text [read_text $path]
        foreach line [split $text "\n"] {
            if {[regexp "^\\s*$figure\\s*=\\s*(\\S+)\\s*\$" $line -> value]} {
                lappend values $value
            }
        }
    }
    if {[llength $values] != 1} {
        error "$run: $figure printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![string is double -strict $value] || $value != $value} {
        error "$run: $figure = '$value' is not a number"
    }
    return $value
}

# Collect the figures by corner and condition
set groups [dict create]
foreach run [lsort -dictionary [glob -nocomplain -type d [file join $runs *]]] {
    set name [file tail $run]
    if {[regexp {^(.*)_sample_(\d+)$} $name -> group sample]} {
    } else {
        set group $name
        set sample 0
    }
    if {[catch {read_figure $run $figure} value]} {
        puts stderr "samples.tcl: $value"
        exit 1
    }
    dict lappend groups $group [list $sample $value]
}
if {[dict size $groups] == 0} {
    puts stderr "samples.tcl: no runs under $runs"
    exit 1
}

# Work out mean, sigma, mean - 3 sigma and the extreme samples of each group
# Sigma is the sample standard deviation (n - 1). Nothing is printed until every group is read.
set lines {}
dict for {group entries} $groups {
    set count [llength $entries]
    if {$expected ne "" && $count != $expected} {
        puts stderr "samples.tcl: $group holds $count runs, not $expected"
        exit 1
    }
    set sum 0.0
    foreach entry $entries {
        set sum [expr {$sum + [lindex $entry 1]}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach entry $entries {
        set squares [expr {$squares + ([lindex $entry 1] - $mean) ** 2}]
    }
    set sigma [expr {$count > 1 ? sqrt($squares / ($count - 1)) : 0.0}]
    set sorted [lsort -real -index 1 $entries]
    set lowest [lindex $sorted 0]
    set highest [lindex $sorted end]
    lappend lines [format "| %s | %d | %.1f | %.2f | %.1f | %.1f (%d) | %.1f (%d) |" $group $count \
        $mean $sigma [expr {$mean - 3.0 * $sigma}] [lindex $lowest 1] [lindex $lowest 0] \
        [lindex $highest 1] [lindex $highest 0]]
}

# Print the table
puts "| Run | Samples | Mean | Sigma | Mean - 3 sigma | Lowest (sample) | Highest (sample) |"
puts "|---|---|---|---|---|---|---|"
puts [join $lines "\n"]
