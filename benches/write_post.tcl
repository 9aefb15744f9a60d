#!/usr/bin/env tclsh
# ==============================================================================
# write_post.tcl  write margin from the bitcell's write ramp
# ==============================================================================
# Usage: tclsh benches/write_post.tcl ?WRITE_DAT?
# WRITE_DAT (default $SIGNOFF_DIR/write.dat) is wrdata of v(bl), v(xc.q) and
# v(xc.qb), each after its time column. The cell stores a 1 and BL starts to
# fall at ramp_start. A cell that does not hold its 1 until then, or never
# flips, has no write margin and prints 0, which fails the row.

set ramp_start 10e-9

proc fail {message} {
    puts stderr "write_post: $message"
    exit 2
}

if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[llength $argv] == 0 && [info exists env(SIGNOFF_DIR)]} {
    set path [file join $env(SIGNOFF_DIR) write.dat]
} else {
    fail "usage: write_post.tcl ?WRITE_DAT? (or set SIGNOFF_DIR)"
}
if {![file readable $path]} { fail "cannot read $path" }

# ------------------------------------------------------------------------------
# Waveform
# ------------------------------------------------------------------------------
set rows {}
set handle [open $path]
foreach line [split [read $handle] \n] {
    if {[string trim $line] eq ""} { continue }
    set fields [regexp -all -inline {\S+} $line]
    if {[llength $fields] != 6} { fail "$path: expected six columns, got '$line'" }
    foreach field $fields { if {![string is double -strict $field]} { fail "$path: not a number: '$field'" } }
    lassign $fields time bl - q - qb
    lappend rows [list $time $bl [expr {$q - $qb}]]
}
close $handle
if {[llength $rows] < 10} { fail "$path: too few points" }
if {[lindex $rows end 0] <= $ramp_start} { fail "$path: ends before the ramp" }

# ------------------------------------------------------------------------------
# Hold, then the flip
# ------------------------------------------------------------------------------
set held 1
set margin 0.0
set previous ""
foreach row $rows {
    lassign $row time bl gap
    if {$time <= $ramp_start} {
        if {$gap <= 0} { set held 0 }
    } elseif {$held && $previous ne ""} {
        lassign $previous time0 bl0 gap0
        if {$gap0 > 0 && $gap <= 0} {
            set margin [expr {$bl0 + ($bl - $bl0) * $gap0 / ($gap0 - $gap)}]
            break
        }
    }
    set previous $row
}

puts "write_held = $held"
puts [format "write_margin_mv = %.2f" [expr {$margin * 1e3}]]
