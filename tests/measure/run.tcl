# Measurement-code tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
set cases [file join $root tests cases]
set limit 60
set failures 0
set known_misses {}
set started [clock milliseconds]

source [file join $root tests report.tcl]

# Check the tools
foreach tool {ngspice timeout} {
    if {[auto_execok $tool] eq ""} {
        puts "MISS  $tool not found"
        exit 1
    }
}

# Run one deck in batch mode, return the exit status and the merged output
proc run_deck {deck} {
    global limit
    set status [catch {exec timeout $limit ngspice -n -b $deck 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            if {[lindex $code 2] == 124} {
                return [list "timed out after $limit s" $output]
            }
            return [list "exit status [lindex $code 2]" $output]
        }
        CHILDKILLED {
            return [list "killed by [lindex $code 2]" $output]
        }
        default {
            return [list "could not run: $output" $output]
        }
    }
}

# Collect the figures printed as name = value
proc figures {output} {
    set found [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S*)$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Collect ngspice's complaints
# A when-measurement that finds no crossing is how the measurement code detects a missing
# edge, so those two lines are left out where a case expects it.
proc complaints {output searches} {
    set found {}
    foreach line [split $output "\n"] {
        if {[regexp {^\w+ = } $line] || [string match "Circuit: *" $line]} {
            continue
        }
        if {![regexp -nocase {error|warning|cannot|abort|fatal|failed|no such|not found|segmentation} $line]} {
            continue
        }
        if {$searches && ([regexp {^Error: measure +\w+ +when\(WHEN\) : out of interval} $line]
                || [regexp {^ *meas tran \w+ when .* failed!$} $line])} {
            continue
        }
        lappend found [string trim $line]
    }
    return $found
}

proc matches {got want tolerance} {
    if {![string is double -strict $got]} {
        return 0
    }
    return [expr {abs($got - $want) <= $tolerance}]
}

# Expected figures, each a value and a tolerance
set read_late {
    errors {0 0} unknown_bits {0 0} hold_errors {0 0} b2b_errors {0 0} q_rail_mv {0 0.1}
    access_ns {4.000 0.001} split_mv {200.0 0.1} written_bl_mv {35.0 0.1}
    vmc_gap_mv {25.0 0.1} vwl_gap_mv {20.0 0.1} assist_gap_mv {25.0 0.1} lead_ns {0.490 0.005}
    write_pulse_ns {3.890 0.005}
}
set read_early {
    errors {0 0} unknown_bits {0 0} hold_errors {0 0} b2b_errors {0 0} q_rail_mv {0 0.1}
    access_ns {4.000 0.001} split_mv {180.0 0.1} written_bl_mv {45.0 0.1}
    vmc_gap_mv {20.0 0.1} vwl_gap_mv {25.0 0.1} assist_gap_mv {25.0 0.1} lead_ns {0.440 0.005}
    write_pulse_ns {3.890 0.005}
}
set wake_clean {
    errors {0 0} vwl_standby_mv {800.0 0.1}
    read_gap_mv {20.0 0.1} write_gap_mv {25.0 0.1} assist_gap_mv {25.0 0.1} written_bl_mv {35.0 0.1}
}
set march_clean {
    bit_errors {0 0} assist_misses {0 0} assist_gap_mv {25.0 0.1} done {1 0}
    energy_pj {14.000 0.01} errors {0 0}
}

# Cases: deck, what ngspice must do, expected figures and known misses
# clean: no complaint at all, search: when-measurements may find no crossing, error: ngspice
# must report an error that matches the pattern given in place of the figures. A known miss
# gives the right value and the reason the code misses it.
set table [list \
    measure_read_late.sp clean $read_late {} \
    measure_read_early.sp clean $read_early {} \
    measure_read_bad_bits.sp clean [dict merge $read_late {
        errors {1 0} hold_errors {1 0} b2b_errors {1 0} unknown_bits {1 0} q_rail_mv {800.0 0.1}
    }] {} \
    measure_read_q_stuck.sp search [dict merge $read_late {
        access_ns {999 0} b2b_errors {1 0} q_rail_mv {800.0 0.1}
    }] {} \
    measure_read_q_lifted.sp clean [dict merge $read_late {q_rail_mv {45.0 0.1}}] {} \
    measure_read_q_sunk.sp clean [dict merge $read_late {q_rail_mv {45.0 0.1}}] {} \
    measure_read_no_sae.sp search [dict merge $read_late {
        split_mv {0 0.1}
    }] {} \
    measure_read_no_wordline.sp search [dict merge $read_late {
        vmc_gap_mv {9999 0} vwl_gap_mv {9999 0} assist_gap_mv {9999 0} lead_ns {-999 0}
    }] {} \
    measure_read_rail_ringing.sp clean [dict merge $read_late {
        lead_ns {0.310 0.005}
    }] {} \
    measure_read_rail_held.sp search [dict merge $read_late {
        lead_ns {0.490 0.005}
    }] {} \
    measure_read_noassist.sp clean [dict merge $read_late {
        vmc_gap_mv {20.0 0.1} vwl_gap_mv {10.0 0.1} assist_gap_mv {20.0 0.1} lead_ns {0.910 0.005}
        write_pulse_ns {4.610 0.005}
    }] {} \
    measure_read_pulse_short_first.sp clean [dict merge $read_late {
        write_pulse_ns {1.200 0.005}
    }] {} \
    measure_read_pulse_short_last.sp clean [dict merge $read_late {
        write_pulse_ns {1.200 0.005}
    }] {} \
    measure_read_pulse_low.sp search [dict merge $read_late {
        write_pulse_ns {-999 0}
    }] {} \
    measure_read_pulse_stuck.sp search [dict merge $read_late {
        write_pulse_ns {-999 0}
    }] {} \
    measure_read_no_vwl.sp error {no such vector as v\(xmac\.vwl\)} {} \
    measure_march_clean.sp clean $march_clean {} \
    measure_march_faults.sp clean {
        bit_errors {1029 0} assist_misses {3 0} assist_gap_mv {40.0 0.1} done {0 0}
        energy_pj {28.700 0.01} errors {3080 0}
    } {} \
    measure_march_noassist.sp clean [dict merge $march_clean {
        assist_misses {1 0} assist_gap_mv {400.0 0.1} energy_pj {21.000 0.01} errors {1 0}
    }] {} \
    measure_march_ce_glitch.sp clean $march_clean {} \
    measure_march_no_done.sp clean [dict merge $march_clean {
        done {0 0} errors {2048 0}
    }] {} \
    measure_march_done_unknown.sp clean [dict merge $march_clean {
        done {0.5 0} errors {2048 0}
    }] {} \
    measure_march_no_ce.sp error {&tce: no such variable} {} \
    measure_march_no_rst.sp error {no such vector as 'v\(rstin\)'} {} \
    measure_march_no_pwr.sp error {no such vector as 'v\(pwr\)'} {} \
    measure_wake_clean.sp clean $wake_clean {} \
    measure_wake_swapped.sp clean [dict merge $wake_clean {
        read_gap_mv {30.0 0.1} write_gap_mv {15.0 0.1} assist_gap_mv {30.0 0.1} written_bl_mv {40.0 0.1}
    }] {} \
    measure_wake_bad_bits.sp clean [dict merge $wake_clean {errors {3 0}}] {} \
    measure_wake_no_wordline.sp search [dict merge $wake_clean {
        read_gap_mv {9999 0} assist_gap_mv {9999 0}
    }] {} \
    measure_wake_no_vwl.sp error {no such vector as v\(xmac\.vwl\)} {} \
]

# Every stand-in deck must be listed
set listed {}
foreach {deck mode expected known} $table {
    lappend listed $deck
}
foreach path [lsort [glob -nocomplain -directory $cases measure_*.sp]] {
    set deck [file tail $path]
    if {$deck ni $listed} {
        report $deck 0 "is not in the table of cases"
    }
}

foreach {deck mode expected known} $table {
    puts "case  $deck"
    set path [file join $cases $deck]
    if {![file exists $path]} {
        report $deck 0 "is missing"
        continue
    }
    set begin [clock milliseconds]
    lassign [run_deck $path] status output
    set seconds [format %.2f [expr {([clock milliseconds] - $begin) / 1000.0}]]
    set found [complaints $output [expr {$mode ne "clean"}]]

    # Inputs that ngspice must reject for the expected reason
    if {$mode eq "error"} {
        set reason [lsearch -inline -regexp $found $expected]
        if {[string match "timed out*" $status] || [string match "killed*" $status]} {
            report $deck 0 "$status"
        } elseif {$reason ne ""} {
            report $deck 1 "ngspice reported an error in $seconds s ($reason)"
        } elseif {[llength $found]} {
            report $deck 0 "ngspice reported another error: [lindex $found 0]"
        } else {
            report $deck 0 "ngspice reported no error ($status)"
        }
        continue
    }

    # Inputs that must run clean
    if {$status ne "0"} {
        report $deck 0 "ngspice $status"
        puts [join [lrange [split $output "\n"] end-10 end] "\n"]
        continue
    }
    if {[llength $found]} {
        report $deck 0 "ngspice complained: [lindex $found 0] ([llength $found] lines)"
        continue
    }
    puts "      ran in $seconds s"

    set printed [figures $output]
    foreach {name want} $expected {
        lassign $want value tolerance
        if {![dict exists $printed $name]} {
            report "$deck $name" 0 "not printed"
            continue
        }
        set got [dict get $printed $name]
        report "$deck $name" [matches $got $value $tolerance] "got $got, expected $value"
    }
    foreach {name want} $known {
        lassign $want value tolerance reason
        set got [expr {[dict exists $printed $name] ? [dict get $printed $name] : "none"}]
        if {[matches $got $value $tolerance]} {
            puts "ok    $deck $name got $got, expected $value (listed as a known miss, which now passes)"
        } else {
            puts "known $deck $name got $got, expected $value"
            lappend known_misses "$deck $name: got $got, expected $value, because $reason"
        }
    }
}

# Summary
set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]
if {[llength $known_misses]} {
    puts "[llength $known_misses] known miss(es) in the measurement code:"
    foreach line $known_misses {
        puts "  $line"
    }
}
if {$failures} {
    puts "$failures check(s) missed in $seconds s"
    exit 1
}
puts "all checks passed in $seconds s"
