# Read SNM from the butterfly curves

source [file join [file dirname [info script]] snm_square.tcl]

# Locate the curves of this run
if {$argc > 0} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) snm_curves.dat]
} else {
    puts stderr "snm_post: SIGNOFF_DIR is not set and no file was given"
    exit 1
}

# Measure both lobes
if {[catch {
    lassign [snm::read_curves $path] forced_q forced_qb
    lassign [snm::lobes $forced_q $forced_qb] lobe0 lobe1
} message]} {
    puts stderr "snm_post: $message"
    exit 1
}

# Print the figures
puts [format "snm_lobe0_mv = %.1f" [expr {1000.0 * $lobe0}]]
puts [format "snm_lobe1_mv = %.1f" [expr {1000.0 * $lobe1}]]
puts [format "snm_mv = %.1f" [expr {1000.0 * min($lobe0, $lobe1)}]]
