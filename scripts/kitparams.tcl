#!/usr/bin/env tclsh
# ==============================================================================
# kitparams.tcl  square-law figures from kit DC sweeps
# ==============================================================================
# Usage: tclsh scripts/kitparams.tcl ?DIR?   (DIR defaults to $SIGNOFF_DIR)
#
# DIR/run.log names each device on a line "kit_device NAME TYPE W L VDS"
# (TYPE n or p, W and L in um, VDS the drain bias of the gate sweep in V).
# DIR/kit_NAME_vg.dat holds the gate sweep and DIR/kit_NAME_vd.dat the drain
# sweep, as wrdata writes them: sweep value, then drain current.

namespace eval kitparams {}

# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
proc kitparams::read_curve {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set points {}
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] < 2} {
            error "$path: short line '$line'"
        }
        lassign $fields x y
        if {![regexp $number $x] || ![regexp $number $y]} {
            error "$path: not a number in '$line'"
        }
        lappend points [list [expr {abs(double($x))}] [expr {abs(double($y))}]]
    }
    if {[llength $points] < 8} {
        error "$path: [llength $points] points, at least 8 needed"
    }
    return $points
}

# ------------------------------------------------------------------------------
# Least-squares line, returns {slope intercept}
# ------------------------------------------------------------------------------
proc kitparams::fit_line {points} {
    set count [llength $points]
    if {$count < 2} {
        error "fit needs two points, got $count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "fit over a single abscissa"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    set intercept [expr {($sy - $slope * $sx) / $count}]
    return [list $slope $intercept]
}

# ------------------------------------------------------------------------------
# Figures of one device, returns {vth kp lambda} in V, A/V2, 1/V
# ------------------------------------------------------------------------------
# Threshold and slope come from sqrt(Id) against VGS between 30 and 70 % of its
# largest value, which skips weak inversion and most mobility loss. Lambda is
# the relative slope of Id against VDS over the upper half of the drain sweep.
proc kitparams::extract {type width length vds gate_curve drain_curve} {
    if {$type ni {n p}} {
        error "type must be n or p, not '$type'"
    }

    set drain_max 0.0
    foreach point $drain_curve {
        set drain_max [expr {max($drain_max, [lindex $point 0])}]
    }
    set upper {}
    foreach point $drain_curve {
        if {[lindex $point 0] >= 0.5 * $drain_max} {
            lappend upper $point
        }
    }
    lassign [fit_line $upper] drain_slope drain_intercept
    if {$drain_intercept <= 0} {
        error "drain sweep gives no saturation current"
    }
    set lambda [expr {$drain_slope / $drain_intercept}]

    set root_max 0.0
    set roots {}
    foreach point $gate_curve {
        lassign $point vgs id
        set root [expr {sqrt($id)}]
        lappend roots [list $vgs $root]
        set root_max [expr {max($root_max, $root)}]
    }
    set window {}
    foreach point $roots {
        set root [lindex $point 1]
        if {$root >= 0.3 * $root_max && $root <= 0.7 * $root_max} {
            lappend window $point
        }
    }
    lassign [fit_line $window] slope intercept
    if {$slope <= 0} {
        error "gate sweep does not rise"
    }
    set vth [expr {-$intercept / $slope}]
    set kp [expr {2.0 * $slope * $slope * $length / $width / (1.0 + $lambda * $vds)}]
    if {$type eq "p"} {
        set vth [expr {-$vth}]
    }
    return [list $vth $kp $lambda]
}

# ------------------------------------------------------------------------------
# Every device named in DIR/run.log
# ------------------------------------------------------------------------------
proc kitparams::run {dir} {
    set log [file join $dir run.log]
    if {![file readable $log]} {
        error "cannot read $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^kit_device\s+(\w+)\s+([np])\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name type width length vds]} {
            set gate [read_curve [file join $dir kit_${name}_vg.dat]]
            set drain [read_curve [file join $dir kit_${name}_vd.dat]]
            lassign [extract $type $width $length $vds $gate $drain] vth kp lambda
            lappend lines [format "%s_vth_v = %.4f" $name $vth]
            lappend lines [format "%s_kp_ua_v2 = %.2f" $name [expr {$kp * 1e6}]]
            lappend lines [format "%s_lambda_per_v = %.4f" $name $lambda]
        }
    }
    if {[llength $lines] == 0} {
        error "$log names no kit_device"
    }
    return $lines
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] > 0} {
        set dir [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set dir $env(SIGNOFF_DIR)
    } else {
        puts stderr "usage: tclsh kitparams.tcl DIR"
        exit 2
    }
    if {[catch {kitparams::run $dir} lines]} {
        puts stderr "kitparams: $lines"
        exit 1
    }
    puts [join $lines \n]
}
