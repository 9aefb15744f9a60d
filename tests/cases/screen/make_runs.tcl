#!/usr/bin/env tclsh
# ==============================================================================
# make_runs.tcl  synthetic screen runs with known thresholds
# ==============================================================================
# Sourced by tests/test_screen_post.tcl. write_case FOLDER OPTIONS writes the
# eight runs and the figure file that benches/screen_post.tcl reads.
#
# Every run has the wordline rising at 1 ns and a weak-cell differential
# growing at slope V/s towards the expected data from there. COUT starts on
# the wrong side and crosses VDD/2 once, at 1 ns + base + threshold / slope,
# so the timed threshold of code k is exactly the threshold given for it.

namespace eval screen_case {}

proc screen_case::wave {times breakpoints} {
    set values {}
    foreach t $times {
        set v [lindex $breakpoints 1]
        foreach {t0 v0} $breakpoints {t1 v1} [lrange $breakpoints 2 end] {
            if {$t1 eq ""} { break }
            if {$t >= $t0 && $t <= $t1} {
                set v [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
                break
            }
            set v $v1
        }
        lappend values $v
    }
    return $values
}

# Options (dict): thresholds {pol0 {t1 t2 t3} pol1 {...}} in mV, dc (same
# form), slope in V/s, base in s, sag {run volts}, kick {run volts},
# glitch run (an early crossing the wrong way), stuck run (COUT ends wrong),
# q {q0_p0 q1_p0}
proc screen_case::write_case {folder options} {
    file mkdir $folder
    set vdd 1.2
    set wl_time 1e-9
    set slope [dict get $options slope]
    set base [dict get $options base]
    set times {}
    for {set i 0} {$i <= 700} {incr i} { lappend times [expr {$i * 10e-12}] }

    foreach pol {0 1} {
        for {set code 0} {$code <= 3} {incr code} {
            set run c${code}_p$pol
            set threshold [expr {$code ? [lindex [dict get $options thresholds] [expr {2 * $pol + 1}] [expr {$code - 1}]] * 1e-3 : 0.0}]
            set decision [expr {$wl_time + $base + $threshold / $slope}]
            set wrong [expr {$pol ? 0.0 : $vdd}]
            set right [expr {$pol ? $vdd : 0.0}]
            set cout_points [list 0 $wrong [expr {$decision - 0.2e-9}] $wrong [expr {$decision + 0.2e-9}] $right 7e-9 $right]
            if {[dict exists $options glitch] && [dict get $options glitch] eq $run} {
                set cout_points [list 0 $right 0.5e-9 $right 0.7e-9 $wrong [expr {$decision - 0.2e-9}] $wrong [expr {$decision + 0.2e-9}] $right 7e-9 $right]
            }
            if {[dict exists $options stuck] && [dict get $options stuck] eq $run} {
                set cout_points [list 0 $wrong 7e-9 $wrong]
            }
            set end [expr {0.8 - $slope * 6e-9}]
            set falling [list 0 0.8 $wl_time 0.8 7e-9 $end]
            set staying [list 0 0.8 7e-9 0.8]
            if {[dict exists $options sag] && [lindex [dict get $options sag] 0] eq $run} {
                set drop [lindex [dict get $options sag] 1]
                set staying [list 0 0.8 $wl_time 0.8 3e-9 [expr {0.8 - $drop}] 7e-9 [expr {0.8 - $drop / 2}]]
            }
            set vbn_points [list 0 0.4 7e-9 0.4]
            if {[dict exists $options kick] && [lindex [dict get $options kick] 0] eq $run} {
                set kick [lindex [dict get $options kick] 1]
                set vbn_points [list 0 0.4 $wl_time 0.4 2e-9 [expr {0.4 + $kick}] 4e-9 0.4 7e-9 0.4]
            }
            set columns [list \
                [wave $times [list 0 0 $wl_time 0 [expr {$wl_time + 40e-12}] $vdd 7e-9 $vdd]] \
                [wave $times $cout_points] \
                [wave $times [expr {$pol ? $staying : $falling}]] \
                [wave $times [expr {$pol ? $falling : $staying}]] \
                [wave $times [expr {$pol ? $staying : $falling}]] \
                [wave $times [expr {$pol ? $falling : $staying}]] \
                [wave $times $vbn_points]]
            set handle [open [file join $folder screen_$run.txt] w]
            for {set i 0} {$i < [llength $times]} {incr i} {
                set line ""
                foreach column $columns {
                    append line [format " %.8e  %.8e " [lindex $times $i] [lindex $column $i]]
                }
                puts $handle $line
            }
            close $handle
        }
    }

    set handle [open [file join $folder screen_figures.txt] w]
    puts $handle "* screen figures"
    foreach pol {0 1} {
        foreach code {1 2 3} value [lindex [dict get $options dc] [expr {2 * $pol + 1}]] {
            puts $handle "dc_thr${code}_pol${pol}_mv = $value"
        }
    }
    foreach name {q0_p0 q1_p0} value [dict get $options q] {
        puts $handle "$name = $value"
    }
    puts $handle "vdd = $vdd"
    puts $handle "high_ns = 3.5"
    close $handle
}
