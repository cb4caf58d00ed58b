# Read SNM measurement tests

set root [file normalize [file join [file dirname [info script]] .. ..]]
set post [file join $root benches snm_post.tcl]
set cases [file join $root tests cases]
set failures 0

# Run the post script and collect its figures
proc run_post {post arguments} {
    set status [catch {exec [info nameofexecutable] $post {*}$arguments 2>@1} output]
    set figures [dict create]
    foreach line [split $output "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return [list $status $figures $output]
}

source [file join $root tests report.tcl]

# Known answers, in mV
# The unequal steps must keep lobe0 and lobe1 apart, so a swapped axis or sign is caught.
set known {
    snm_steps_unequal_a.dat  {300.0 500.0 300.0}
    snm_steps_unequal_b.dat  {500.0 300.0 300.0}
    snm_pwl_tails.dat        {318.2 318.2 318.2}
    snm_five_crossings.dat   {300.0 300.0 300.0}
    snm_monostable.dat       {0.0 0.0 0.0}
}
foreach {file expected} $known {
    puts "case  $file"
    lassign [run_post $post [list [file join $cases $file]]] status figures output
    if {$status} {
        report $file 0 "exited non-zero: $output"
        continue
    }
    foreach name {snm_lobe0_mv snm_lobe1_mv snm_mv} want $expected {
        if {![dict exists $figures $name]} {
            report "$file $name" 0 "not printed"
            continue
        }
        set got [dict get $figures $name]
        report "$file $name" [expr {abs($got - $want) <= 0.1}] "got $got, expected $want"
    }
}

# Inputs that must fail with no figure
set missing [file join $cases snm_missing.dat]
if {[file exists $missing]} {
    report snm_missing.dat 0 "the missing-file case exists on disk"
}
foreach file {snm_missing.dat snm_empty.dat snm_garbled.dat snm_truncated.dat snm_partial.dat snm_backtrack.dat} {
    puts "case  $file"
    lassign [run_post $post [list [file join $cases $file]]] status figures output
    set quiet [expr {![dict exists $figures snm_mv]}]
    report $file [expr {$status != 0 && $quiet}] "exit [expr {$status ? "non-zero" : "zero"}], [expr {$quiet ? "no figure" : "figure printed"}]"
}

# Run folder taken from SIGNOFF_DIR
puts "case  SIGNOFF_DIR"
set folder [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] snm_test_[pid]]
file mkdir $folder
file copy [file join $cases snm_steps_unequal_a.dat] [file join $folder snm_curves.dat]
set env(SIGNOFF_DIR) $folder
lassign [run_post $post {}] status figures output
file delete -force $folder
set got [expr {[dict exists $figures snm_mv] ? [dict get $figures snm_mv] : "none"}]
report "SIGNOFF_DIR snm_mv" [expr {$status == 0 && $got eq "300.0"}] "got $got, expected 300.0"

# No run folder and no file
puts "case  no SIGNOFF_DIR"
unset env(SIGNOFF_DIR)
lassign [run_post $post {}] status figures output
report "no SIGNOFF_DIR" [expr {$status != 0 && ![dict exists $figures snm_mv]}] "exit [expr {$status ? "non-zero" : "zero"}]"

if {$failures} {
    puts "$failures check(s) missed"
    exit 1
}
puts "all checks passed"
