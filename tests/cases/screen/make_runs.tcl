#!/usr/bin/env tclsh
# ==============================================================================
# make_runs.tcl  synthetic screen runs with known decisions
# ==============================================================================
# Sourced by tests/test_screen_post.tcl. write_case FOLDER OPTIONS writes the
# eight decision runs and the figure file that benches/screen_post.tcl reads.
#
# The wordline crosses VDD/2 at 1 ns. Each column's falling bitline leaves
# VPRE there at slope V/ns, so its differential towards the expected data is
# slope times the time since the wordline, and its sense output crosses
# VDD/2 at the decision time given for it.

namespace eval screen_case {
    variable vdd 1.2
    variable vpre 0.8
    variable wl 1e-9
    variable signals {wl sn0 sn1 sn2 sn3 sn4 bl0 blb0 bl1 blb1 bl3 blb3 bl4 blb4 bl5 blb5
                      cout0 cout1 x0 d0 x1 d1 vbn vbs}
}

proc screen_case::wave {times breakpoints} {
    set values {}
    foreach t $times {
        set v [lindex $breakpoints end]
        set previous_t [lindex $breakpoints 0]
        set previous_v [lindex $breakpoints 1]
        if {$t <= $previous_t} {
            set v $previous_v
        } else {
            foreach {t1 v1} [lrange $breakpoints 2 end] {
                if {$t <= $t1} {
                    set v [expr {$previous_v + ($v1 - $previous_v) * ($t - $previous_t) / ($t1 - $previous_t)}]
                    break
                }
                set previous_t $t1
                set previous_v $v1
            }
        }
        lappend values $v
    }
    return $values
}

# Sense output that leaves the wrong side at the decision (ns after the
# wordline); 0 keeps it on the right side from the start. A glitch crosses
# to the right side early and back before the decision.
proc screen_case::sense {polarity decision glitch} {
    variable vdd
    variable wl
    set right [expr {$polarity ? $vdd : 0.0}]
    set wrong [expr {$polarity ? 0.0 : $vdd}]
    if {$decision == 0} { return [list 0 $right 7e-9 $right] }
    set at [expr {$wl + $decision * 1e-9}]
    set points [list 0 $wrong]
    if {$glitch} {
        lappend points [expr {$wl + 0.15e-9}] $wrong [expr {$wl + 0.25e-9}] $right \
            [expr {$wl + 0.35e-9}] $right [expr {$wl + 0.45e-9}] $wrong
    }
    lappend points [expr {$at - 0.05e-9}] $wrong [expr {$at + 0.05e-9}] $right 7e-9 $right
    return $points
}

# Options (dict), times in ns after the wordline, voltages in V:
#   weak, p12, m12   {pol0 {t0 t1 t2 t3} pol1 {...}} decision times of the
#                    weak read (column 0 in pol 0, column 1 in pol 1) and of
#                    columns 3 and 4
#   slope            V/ns of every falling bitline
#   dc               {pol0 {k1 k2 k3} pol1 {...}} DC thresholds in mV
#   dead             {run mode ...}, mode right (crosses to the right side
#                    and stays) or back (crosses and returns); others wrong
#   glitch           run whose weak read crosses early and returns
#   stuck            run whose weak read ends on the wrong side
#   sag              {run column volts}, vbn and vbs {run volts}
#   q                dict of timed-read figures replacing the defaults
#   drop             figure names left out of screen_figures.txt
proc screen_case::write_case {folder options} {
    variable vdd
    variable vpre
    variable wl
    variable signals
    file mkdir $folder
    set slope [expr {[dict get $options slope] * 1e9}]
    set times {}
    for {set i 0} {$i <= 700} {incr i} { lappend times [expr {$i * 10e-12}] }

    foreach polarity {0 1} {
        for {set code 0} {$code <= 3} {incr code} {
            set run c${code}_p$polarity
            set pick [expr {2 * $polarity + 1}]
            set weak_time [lindex [dict get $options weak] $pick $code]
            set glitch [expr {[dict exists $options glitch] && [dict get $options glitch] eq $run}]

            # sense outputs; the column read through its nominal side decides at 0.3 ns
            set decision [dict create 0 0.3 1 0.3 3 [lindex [dict get $options p12] $pick $code] \
                4 [lindex [dict get $options m12] $pick $code]]
            dict set decision $polarity $weak_time
            foreach column {0 1 3 4} {
                set points [sense $polarity [dict get $decision $column] [expr {$glitch && $column == $polarity}]]
                if {[dict exists $options stuck] && [dict get $options stuck] eq $run && $column == $polarity} {
                    set wrong [expr {$polarity ? 0.0 : $vdd}]
                    set points [list 0 $wrong 7e-9 $wrong]
                }
                set wave(sn$column) [wave $times $points]
            }

            set right [expr {$polarity ? $vdd : 0.0}]
            set wrong [expr {$polarity ? 0.0 : $vdd}]
            set mode wrong
            if {[dict exists $options dead] && [dict exists [dict get $options dead] $run]} {
                set mode [dict get [dict get $options dead] $run]
            }
            switch $mode {
                wrong { set points [list 0 $wrong 7e-9 $wrong] }
                right { set points [list 0 $wrong 3e-9 $wrong 3.1e-9 $right 7e-9 $right] }
                back  { set points [list 0 $wrong 3e-9 $wrong 3.1e-9 $right 4e-9 $right 4.1e-9 $wrong 7e-9 $wrong] }
            }
            set wave(sn2) [wave $times $points]

            # bitlines: 0s pull BL down, 1s BLB
            set falling [list 0 $vpre $wl $vpre 7e-9 [expr {$vpre - $slope * (7e-9 - $wl)}]]
            foreach column {0 1 3 4 5} {
                set staying [list 0 $vpre 7e-9 $vpre]
                if {[dict exists $options sag] && [lindex [dict get $options sag] 0] eq $run
                        && [lindex [dict get $options sag] 1] == $column} {
                    set sag [lindex [dict get $options sag] 2]
                    set staying [list 0 $vpre $wl $vpre 3e-9 [expr {$vpre - $sag}] 7e-9 [expr {$vpre - $sag / 2}]]
                }
                set wave(bl$column) [wave $times [expr {$polarity ? $staying : $falling}]]
                set wave(blb$column) [wave $times [expr {$polarity ? $falling : $staying}]]
            }

            # COUT and X - D at the wordline; X moves on after it
            set wave(cout0) [wave $times [list 0 [expr {0.50 + 0.01 * $code}] 7e-9 [expr {0.50 + 0.01 * $code}]]]
            set wave(cout1) [wave $times [list 0 [expr {0.70 + 0.01 * $code}] 7e-9 [expr {0.70 + 0.01 * $code}]]]
            set wave(d0) [wave $times [list 0 0.5 7e-9 0.5]]
            set wave(d1) [wave $times [list 0 0.5 7e-9 0.5]]
            set wave(x0) [wave $times [list 0 [expr {0.505 - 0.1}] $wl 0.505 7e-9 [expr {0.505 + 0.6}]]]
            set wave(x1) [wave $times [list 0 [expr {0.493 - 0.1}] $wl 0.493 7e-9 [expr {0.493 + 0.6}]]]

            foreach line {vbn vbs} level {0.40 0.45} {
                set points [list 0 $level 7e-9 $level]
                if {[dict exists $options $line] && [lindex [dict get $options $line] 0] eq $run} {
                    set kick [lindex [dict get $options $line] 1]
                    set points [list 0 $level $wl $level 2e-9 [expr {$level + $kick}] 4e-9 $level 7e-9 $level]
                }
                set wave($line) [wave $times $points]
            }
            set wave(wl) [wave $times [list 0 0 [expr {$wl - 20e-12}] 0 [expr {$wl + 20e-12}] $vdd 7e-9 $vdd]]

            set handle [open [file join $folder screen_$run.txt] w]
            for {set i 0} {$i < [llength $times]} {incr i} {
                set line ""
                foreach signal $signals {
                    append line [format " %.8e  %.8e " [lindex $times $i] [lindex $wave($signal) $i]]
                }
                puts $handle $line
            }
            close $handle
        }
    }

    # timed reads: weak right at code 0 and wrong at code 3, nominal right
    set figures [dict create vdd $vdd high_ns 2.4 \
        q0_c0_p0 0.0 q1_c0_p0 0.0 q0_c3_p0 $vdd q1_c3_p0 0.0 \
        q0_c0_p1 $vdd q1_c0_p1 $vdd q0_c3_p1 $vdd q1_c3_p1 0.0]
    if {[dict exists $options q]} { set figures [dict merge $figures [dict get $options q]] }
    foreach polarity {0 1} {
        foreach code {1 2 3} value [lindex [dict get $options dc] [expr {2 * $polarity + 1}]] {
            dict set figures dc_thr${code}_pol${polarity}_mv $value
        }
    }
    if {[dict exists $options drop]} {
        foreach name [dict get $options drop] { dict unset figures $name }
    }
    set handle [open [file join $folder screen_figures.txt] w]
    puts $handle "* screen figures"
    dict for {name value} $figures { puts $handle "$name = $value" }
    close $handle
}
