# Butterfly largest-square search

source [file join [file dirname [file normalize [info script]]] .. scripts text.tcl]

namespace eval snm {
    # |difference| below this, in volts, counts as a crossing of the curves
    variable tolerance 1e-7
}

# Read the curves written by benches/snm.sp
#
# Each line holds the sweep as a fraction of Vmax, then Q and QB with Q forced, then Q and QB
# with QB forced. The sweep must run from 0 to 1, so a cut-off run is refused.
# Returns two lists of {q qb} points, forced-Q curve first.
proc snm::read_curves {path} {
    set text [read_text $path "curve file"]

    set forced_q {}
    set forced_qb {}
    set sweeps {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 5} {
            error "$path line $number: expected 5 columns"
        }
        foreach field $line {
            if {![string is double -strict $field]
                    || [catch {expr {abs($field) < 10.0}} sane] || !$sane} {
                error "$path line $number: '$field' is not a node voltage"
            }
        }
        lassign $line sweep q_a qb_a q_b qb_b
        lappend sweeps $sweep
        lappend forced_q [list $q_a $qb_a]
        lappend forced_qb [list $q_b $qb_b]
    }
    if {[llength $forced_q] < 2} {
        error "$path: fewer than two points"
    }
    if {[lindex $sweeps 0] != 0.0 || [lindex $sweeps end] != 1.0
            || [lsort -real $sweeps] ne $sweeps} {
        error "$path: the sweep does not run from 0 to 1"
    }
    return [list $forced_q $forced_qb]
}

# Rotate a curve by 45 degrees
#
# Returns {u w} pairs sorted by u, where u = qb - q and w = q + qb. A transfer curve with a
# slope below +1 is single-valued in u, and any other curve is refused.
proc snm::rotate {curve} {
    set rotated {}
    foreach point $curve {
        lassign $point q qb
        set pair [list [expr {$qb - $q}] [expr {$q + $qb}]]
        if {[llength $rotated] && $pair eq [lindex $rotated end]} {
            continue
        }
        lappend rotated $pair
    }
    if {[llength $rotated] < 2} {
        error "curve has fewer than two distinct points"
    }
    set sorted [lsort -real -index 0 $rotated]
    if {$sorted ne $rotated && $sorted ne [lreverse $rotated]} {
        error "curve is not monotonic along the 45-degree axis"
    }
    for {set i 1} {$i < [llength $sorted]} {incr i} {
        if {[lindex $sorted $i 0] == [lindex $sorted [expr {$i - 1}] 0]} {
            error "curve has a slope of +1"
        }
    }
    return $sorted
}

# Interpolate w at u on a rotated curve, from a running index
proc snm::interpolate {curve u indexVar} {
    upvar 1 $indexVar i
    set last [expr {[llength $curve] - 1}]
    while {$i < $last - 1 && [lindex $curve [expr {$i + 1}] 0] < $u} {
        incr i
    }
    lassign [lindex $curve $i] u0 w0
    lassign [lindex $curve [expr {$i + 1}]] u1 w1
    return [expr {$w0 + ($w1 - $w0) * ($u - $u0) / ($u1 - $u0)}]
}

# Largest square in each lobe, in volts
#
# On every 45-degree line the gap between the curves is twice the side of a square whose
# opposite corners touch them. Going from high to low u (QB - Q), the gap is negative in the
# lobe of state Q = 0 and positive in the lobe of state Q = 1. Beyond the stable points the
# sign reverses, so a leading positive run and a trailing negative run are tails and are
# dropped. Near-coincident curves can cross more than three times, and then only the runs
# next to the outer stable points count. Returns {lobe0 lobe1}. Curves that leave no run
# after the tails are dropped hold one state only, and both lobes are zero.
proc snm::lobes {forced_q forced_qb} {
    variable tolerance
    set curve_a [rotate $forced_q]
    set curve_b [rotate $forced_qb]

    # common u range
    set low [expr {max([lindex $curve_a 0 0], [lindex $curve_b 0 0])}]
    set high [expr {min([lindex $curve_a end 0], [lindex $curve_b end 0])}]
    if {$low >= $high} {
        error "the curves do not overlap"
    }

    # merge breakpoints
    set grid [list $low $high]
    foreach point [concat $curve_a $curve_b] {
        set u [lindex $point 0]
        if {$u > $low && $u < $high} {
            lappend grid $u
        }
    }
    set grid [lsort -real -unique $grid]

    # largest gap in each run of one sign, from high u down
    set runs {}
    set index_a 0
    set index_b 0
    foreach u $grid {
        set gap [expr {[interpolate $curve_b $u index_b] - [interpolate $curve_a $u index_a]}]
        if {abs($gap) <= $tolerance} {
            continue
        }
        set sign [expr {$gap > 0 ? 1 : -1}]
        set side [expr {abs($gap) / 2.0}]
        if {[llength $runs] && [lindex $runs end 0] == $sign} {
            lset runs end 1 [expr {max([lindex $runs end 1], $side)}]
        } else {
            lappend runs [list $sign $side]
        }
    }
    set runs [lreverse $runs]

    # drop the tails
    if {[llength $runs] && [lindex $runs 0 0] > 0} {
        set runs [lrange $runs 1 end]
    }
    if {[llength $runs] && [lindex $runs end 0] < 0} {
        set runs [lrange $runs 0 end-1]
    }
    if {[llength $runs] == 0} {
        return {0.0 0.0}
    }
    return [list [lindex $runs 0 1] [lindex $runs end 1]]
}
