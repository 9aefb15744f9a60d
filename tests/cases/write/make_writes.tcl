#!/usr/bin/env tclsh
# ==============================================================================
# make_writes.tcl  synthetic write ramps for test_write_post
# ==============================================================================
# write_ramp FILE FLIP_BL FLIP_EARLY writes wrdata columns of BL, Q and QB.
# BL holds 0.8 V to 10 ns and falls at 2 mV/ns. The cell flips when BL
# reaches FLIP_BL (never for an empty value), or at 5 ns when FLIP_EARLY.

proc write_ramp {file flip_bl flip_early} {
    set handle [open $file w]
    set flipped 0
    for {set i 0} {$i <= 500} {incr i} {
        set time [expr {$i * 1e-9}]
        set bl [expr {$time <= 10e-9 ? 0.8 : max(0.0, 0.8 - 2e6 * ($time - 10e-9))}]
        if {$flip_early && $time >= 5e-9} { set flipped 1 }
        if {$flip_bl ne "" && $time > 10e-9 && $bl <= $flip_bl} { set flipped 1 }
        set q [expr {$flipped ? 0.0 : 1.2}]
        puts $handle [format " %.6e  %.6e  %.6e  %.6e  %.6e  %.6e" $time $bl $time $q $time [expr {1.2 - $q}]]
    }
    close $handle
}
