# ==============================================================================
# cell_post.tcl  read SNM from the bitcell butterfly curves
# ==============================================================================
#
# Usage: tclsh benches/cell_post.tcl ?QB_OF_Q Q_OF_QB?
# Without arguments the curves are read from $SIGNOFF_DIR/snm_qb.dat and
# $SIGNOFF_DIR/snm_q.dat, as written by benches/cell.sp. Each file holds two
# columns: the forced node, then the other node, in volts.

# ------------------------------------------------------------------------------
# Curve input
# ------------------------------------------------------------------------------
proc read_curve {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set points {}
    set number 0
    foreach line [split $text "\n"] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path:$number: expected two columns, got \"$line\""
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$number: not a number: \"$field\""
            }
        }
        lappend points $fields
    }
    if {[llength $points] < 2} {
        error "$path: fewer than two points"
    }
    return $points
}

# ------------------------------------------------------------------------------
# Rotated frame
# ------------------------------------------------------------------------------
# A point (q, qb) maps to u = (q - qb)/sqrt2 along the anti-diagonal and
# v = (q + qb)/sqrt2 along the diagonal. Both curves fall monotonically, so
# each is single-valued in u. The square's diagonal lies along v.
proc rotate {points swap path} {
    set root2 [expr {sqrt(2.0)}]
    set rotated {}
    foreach point $points {
        lassign $point forced other
        if {$swap} {
            set q $other
            set qb $forced
        } else {
            set q $forced
            set qb $other
        }
        lappend rotated [list [expr {($q - $qb) / $root2}] [expr {($q + $qb) / $root2}]]
    }
    set rotated [lsort -real -index 0 $rotated]

    for {set i 1} {$i < [llength $rotated]} {incr i} {
        if {[lindex $rotated $i 0] <= [lindex $rotated [expr {$i - 1}] 0]} {
            error "$path: curve is not monotonic"
        }
    }
    return $rotated
}

proc interpolate {curve u} {
    set last [expr {[llength $curve] - 1}]
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $curve $middle 0] <= $u} {
            set low $middle
        } else {
            set high $middle
        }
    }
    lassign [lindex $curve $low] u0 v0
    lassign [lindex $curve $high] u1 v1
    return [expr {$v0 + ($v1 - $v0) * ($u - $u0) / ($u1 - $u0)}]
}

# ------------------------------------------------------------------------------
# Largest squares
# ------------------------------------------------------------------------------
# Returns the side of the largest square in each lobe, upper left (q low)
# first. The difference of the curves along v is piecewise linear in u, so its
# extremes lie on the union of both curves' breakpoints.
proc lobe_squares {qb_of_q q_of_qb} {
    set start [expr {max([lindex $qb_of_q 0 0], [lindex $q_of_qb 0 0])}]
    set end   [expr {min([lindex $qb_of_q end 0], [lindex $q_of_qb end 0])}]
    if {$start >= $end} {
        error "curves do not overlap"
    }

    set grid {}
    foreach point [concat $qb_of_q $q_of_qb] {
        set u [lindex $point 0]
        if {$u >= $start && $u <= $end} {
            lappend grid $u
        }
    }
    lappend grid $start $end

    set upper 0.0
    set lower 0.0
    foreach u [lsort -real -unique $grid] {
        set gap [expr {[interpolate $qb_of_q $u] - [interpolate $q_of_qb $u]}]
        set upper [expr {max($upper, $gap)}]
        set lower [expr {max($lower, -$gap)}]
    }
    set root2 [expr {sqrt(2.0)}]
    return [list [expr {$upper / $root2}] [expr {$lower / $root2}]]
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
if {[llength $argv] == 2} {
    lassign $argv qb_path q_path
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set qb_path [file join $env(SIGNOFF_DIR) snm_qb.dat]
    set q_path  [file join $env(SIGNOFF_DIR) snm_q.dat]
} else {
    puts stderr "usage: cell_post.tcl ?QB_OF_Q Q_OF_QB? (or set SIGNOFF_DIR)"
    exit 2
}

if {[catch {
    set qb_of_q [rotate [read_curve $qb_path] 0 $qb_path]
    set q_of_qb [rotate [read_curve $q_path] 1 $q_path]
    lassign [lobe_squares $qb_of_q $q_of_qb] upper lower
} message]} {
    puts stderr "cell_post: $message"
    exit 1
}

puts [format "snm_lobes_mv: %.2f %.2f" [expr {$upper * 1e3}] [expr {$lower * 1e3}]]
puts [format "read_snm_mv = %.2f" [expr {min($upper, $lower) * 1e3}]]
