#!/usr/bin/env tclsh
# ==============================================================================
# make_cases.tcl  synthetic square-law sweeps for test_kitparams
# ==============================================================================
# Writes the case folders beside this script. Rerun only to change a case.

set here [file dirname [file normalize [info script]]]

# ------------------------------------------------------------------------------
# Square-law drain current, |values|, sign applied by the caller
# ------------------------------------------------------------------------------
proc drain_current {vgs vds vth kp ratio lambda} {
    set overdrive [expr {$vgs - $vth}]
    if {$overdrive <= 0} {
        return 0.0
    }
    if {$vds >= $overdrive} {
        return [expr {0.5 * $kp * $ratio * $overdrive ** 2 * (1 + $lambda * $vds)}]
    }
    return [expr {$kp * $ratio * ($overdrive * $vds - $vds ** 2 / 2) * (1 + $lambda * $vds)}]
}

proc write_device {dir name sign vth kp width length lambda vds vgs_fixed} {
    set ratio [expr {double($width) / $length}]
    set gate [open [file join $dir kit_${name}_vg.dat] w]
    set drain [open [file join $dir kit_${name}_vd.dat] w]
    for {set step 0} {$step <= 100} {incr step} {
        set bias [expr {$step * 0.01}]
        set id [drain_current $bias $vds $vth $kp $ratio $lambda]
        puts $gate [format " %.6e\t%.6e" [expr {$sign * $bias}] [expr {-$sign * $id}]]
        set id [drain_current $vgs_fixed $bias $vth $kp $ratio $lambda]
        puts $drain [format " %.6e\t%.6e" [expr {$sign * $bias}] [expr {-$sign * $id}]]
    }
    close $gate
    close $drain
}

proc write_log {dir lines} {
    set channel [open [file join $dir run.log] w]
    puts $channel "Circuit: synthetic"
    foreach line $lines {
        puts $channel $line
    }
    close $channel
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
# good: NMOS Vth 0.40 V, K' 300 uA/V2, lambda 0.20, W/L 2/1
#       PMOS Vth -0.45 V, K' 80 uA/V2, lambda 0.30, W/L 6/0.3
set dir [file join $here good]
file mkdir $dir
write_device $dir ntest 1 0.40 300e-6 2 1 0.20 0.6 0.8
write_device $dir ptest -1 0.45 80e-6 6 0.3 0.30 0.6 0.8
write_log $dir {"kit_device ntest n 2 1 0.6" "kit_device ptest p 6 0.3 0.6"}

# garbled: a text line inside the gate sweep
set dir [file join $here garbled]
file mkdir $dir
write_device $dir ntest 1 0.40 300e-6 2 1 0.20 0.6 0.8
set channel [open [file join $dir kit_ntest_vg.dat] a]
puts $channel " 1.010000e+00\tnan(ind)"
close $channel
write_log $dir {"kit_device ntest n 2 1 0.6"}

# missing: the drain sweep was never written
set dir [file join $here missing]
file mkdir $dir
write_device $dir ntest 1 0.40 300e-6 2 1 0.20 0.6 0.8
file delete [file join $dir kit_ntest_vd.dat]
write_log $dir {"kit_device ntest n 2 1 0.6"}

# unnamed: sweeps present, but the log names no device
set dir [file join $here unnamed]
file mkdir $dir
write_device $dir ntest 1 0.40 300e-6 2 1 0.20 0.6 0.8
write_log $dir {"no devices here"}
