#!/usr/bin/env tclsh
# ==============================================================================
# screen_post.tcl  decisions, code order and timed reads of the screen
# ==============================================================================
# Usage: tclsh benches/screen_post.tcl [FOLDER]
# FOLDER (default $SIGNOFF_DIR) holds screen_figures.txt and screen_cK_pP.txt
# from benches/screen.sp. Any missing or unreadable input is an error.

proc fail {message} {
    puts stderr "screen_post: $message"
    exit 2
}

if {[llength $argv] > 1} { fail "usage: screen_post.tcl \[FOLDER\]" }
set folder [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]}]
if {$folder eq ""} { fail "no folder given and SIGNOFF_DIR is not set" }

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# Figure lines are "name = value"; the file starts with one comment line.
proc read_figures {file} {
    if {![file readable $file]} { fail "cannot read $file" }
    set figures [dict create]
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            fail "unparsed line in $file: '$line'"
        }
        dict set figures $name $value
    }
    close $handle
    return $figures
}

proc figure {name} {
    if {![dict exists $::figures $name]} { fail "screen_figures.txt has no $name" }
    return [dict get $::figures $name]
}

# Vectors in the order that gen_screen.tcl writes them. sn is the sense
# gate's output of each column (high reads 1), x and d the weak columns'
# first-stage output and diode node.
set signals {wl sn0 sn1 sn2 sn3 sn4 bl0 blb0 bl1 blb1 bl3 blb3 bl4 blb4 bl5 blb5
             cout0 cout1 x0 d0 x1 d1 vbn vbs}

# wrdata writes a time column before every vector. Returns a list of columns
# (time, then each vector), all of equal length.
proc read_run {file} {
    if {![file readable $file]} { fail "cannot read $file" }
    set columns [lrepeat [expr {[llength $::signals] + 1}] {}]
    set handle [open $file]
    foreach line [split [read $handle] \n] {
        if {[string trim $line] eq ""} { continue }
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != 2 * [llength $::signals]} { fail "unparsed line in $file: '$line'" }
        foreach value $values { if {![string is double -strict $value]} { fail "unparsed value '$value' in $file" } }
        set row [list [lindex $values 0]]
        foreach {time value} $values { lappend row $value }
        for {set c 0} {$c < [llength $row]} {incr c} { lset columns $c end+1 [lindex $row $c] }
    }
    close $handle
    if {[llength [lindex $columns 0]] < 10} { fail "$file holds too few points" }
    return $columns
}

proc column {run name} {
    return [lindex $run [expr {[lsearch $::signals $name] + 1}]]
}

# ------------------------------------------------------------------------------
# Waveform measures
# ------------------------------------------------------------------------------
# Time at which values crosses level, interpolated. direction is rise or fall;
# which is first or last. Returns "" when there is no such crossing after from.
proc crossing {times values level direction which {from -1e99}} {
    set found ""
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 < $from} { continue }
        set v0 [expr {[lindex $values [expr {$i - 1}]] - $level}]
        set v1 [expr {[lindex $values $i] - $level}]
        set hit [expr {$direction eq "rise" ? ($v0 < 0 && $v1 >= 0) : ($v0 > 0 && $v1 <= 0)}]
        if {!$hit} { continue }
        set t0 [lindex $times [expr {$i - 1}]]
        set found [expr {$t0 + ($t1 - $t0) * $v0 / ($v0 - $v1)}]
        if {$which eq "first"} { return $found }
    }
    return $found
}

proc value_at {times values time} {
    for {set i 1} {$i < [llength $times]} {incr i} {
        set t1 [lindex $times $i]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$i - 1}]]
            set v0 [lindex $values [expr {$i - 1}]]
            set v1 [lindex $values $i]
            if {$t1 == $t0} { return $v1 }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    fail "time [format %.3g $time] lies beyond the run"
}

# Largest move of values from time from on, either way
proc excursion {times values from} {
    set before [value_at $times $values $from]
    set most 0.0
    foreach t $times v $values {
        if {$t >= $from} { set most [expr {max($most, abs($v - $before))}] }
    }
    return $most
}

proc right_side {value polarity half} {
    expr {$polarity ? $value > $half : $value < $half}
}

# ------------------------------------------------------------------------------
# One column in one run
# ------------------------------------------------------------------------------
# The decision is the last crossing of VDD/2 by the sense output towards the
# expected data. A sense output on the right side from the wordline on
# decides at the wordline. One that ends on the wrong side has not decided
# within the run, which is an error of the bench's run length.
proc decide {run label column polarity half wl} {
    set times [lindex $run 0]
    set sense [column $run sn$column]
    if {![right_side [lindex $sense end] $polarity $half]} {
        fail "column $column never reaches the expected data in $label"
    }
    set time [crossing $times $sense $half [expr {$polarity ? "rise" : "fall"}] last $wl]
    if {$time eq ""} { set time $wl }
    set sign [expr {$polarity ? 1.0 : -1.0}]
    set bl [value_at $times [column $run bl$column] $time]
    set blb [value_at $times [column $run blb$column] $time]
    return [list [expr {($time - $wl) * 1e9}] [expr {1000.0 * $sign * ($bl - $blb)}]]
}

# The dead column reads wrong when its sense output ends on the wrong side
# and never crosses to the right side after the wordline.
proc reads_wrong {run polarity half wl} {
    set times [lindex $run 0]
    set sense [column $run sn2]
    if {[right_side [lindex $sense end] $polarity $half]} { return 0 }
    expr {[crossing $times $sense $half [expr {$polarity ? "rise" : "fall"}] first $wl] eq ""}
}

# ------------------------------------------------------------------------------
# Decision runs
# ------------------------------------------------------------------------------
set figures [read_figures [file join $folder screen_figures.txt]]
set vdd [figure vdd]
set half [expr {$vdd / 2.0}]

# Column 0 is weak on BL, so it reads its weak side in polarity 0 (solid 0s);
# column 1 is weak on BLB and reads its weak side in polarity 1. Columns 3
# and 4 are weak on both sides and carry +12 and -12 mV.
set roles {weak p12 m12}
set sag 0.0
set vbn 0.0
set vbs 0.0
set dead_wrong 1
foreach polarity {0 1} {
    set weak $polarity
    set stay [expr {$polarity ? "bl" : "blb"}]
    for {set code 0} {$code <= 3} {incr code} {
        set label screen_c${code}_p$polarity.txt
        set run [read_run [file join $folder $label]]
        set times [lindex $run 0]
        set wl [crossing $times [column $run wl] $half rise first]
        if {$wl eq ""} { fail "the wordline never rises in $label" }

        foreach role $roles col [list $weak 3 4] {
            lassign [decide $run $label $col $polarity $half $wl] time($role,$code,$polarity) diff($role,$code,$polarity)
        }
        set out($code,$polarity) [value_at $times [column $run cout$weak] $wl]
        set xd($code,$polarity) [expr {1000.0 * ([value_at $times [column $run x$weak] $wl] - [value_at $times [column $run d$weak] $wl])}]

        if {$code > 0} {
            set wrong($code,$polarity) [reads_wrong $run $polarity $half $wl]
            if {!$wrong($code,$polarity)} { set dead_wrong 0 }
        }

        foreach col {0 1 3 4 5} {
            set line [column $run $stay$col]
            set drop 0.0
            set start [value_at $times $line $wl]
            foreach t $times v $line { if {$t >= $wl} { set drop [expr {max($drop, $start - $v)}] } }
            set sag [expr {max($sag, $drop)}]
        }
        set vbn [expr {max($vbn, [excursion $times [column $run vbn] $wl])}]
        set vbs [expr {max($vbs, [excursion $times [column $run vbs] $wl])}]
    }
}

# ------------------------------------------------------------------------------
# Polarity, order and threshold
# ------------------------------------------------------------------------------
set polarity_mv 0.0
set thr_error 0.0
for {set code 1} {$code <= 3} {incr code} {
    set polarity_mv [expr {max($polarity_mv, abs($diff(weak,$code,0) - $diff(weak,$code,1)))}]
    foreach polarity {0 1} {
        set dc [figure dc_thr${code}_pol${polarity}_mv]
        set thr_error [expr {max($thr_error, abs($diff(weak,$code,$polarity) - $dc))}]
    }
}

# Smallest step of the code order: within a polarity code k against code
# k - 1, and across code k of one polarity against code k - 1 of the other
proc within_margin {role} {
    set margin 1e99
    foreach polarity {0 1} {
        for {set code 1} {$code <= 3} {incr code} {
            set margin [expr {min($margin, $::time($role,$code,$polarity) - $::time($role,[expr {$code - 1}],$polarity))}]
        }
    }
    return $margin
}

proc cross_margin {role} {
    set margin 1e99
    foreach polarity {0 1} {
        set other [expr {1 - $polarity}]
        for {set code 1} {$code <= 3} {incr code} {
            set margin [expr {min($margin, $::time($role,$code,$polarity) - $::time($role,[expr {$code - 1}],$other))}]
        }
    }
    return $margin
}

set order_margin [expr {min([within_margin weak], [cross_margin weak])}]
set order_ok [expr {$order_margin > 0}]
set offset_order_ok [expr {[within_margin p12] > 0 && [within_margin m12] > 0}]

set spread 0.0
foreach role {p12 m12} {
    foreach polarity {0 1} {
        for {set code 1} {$code <= 3} {incr code} {
            set spread [expr {max($spread, abs($diff($role,$code,$polarity) - $diff(weak,$code,$polarity)))}]
        }
    }
}

# ------------------------------------------------------------------------------
# Timed reads at the screen high phase
# ------------------------------------------------------------------------------
# Q high reads 1. The weak read is column 0 in polarity 0 and column 1 in
# polarity 1, the nominal read the other column.
proc read_right {bit code polarity} {
    right_side [figure q${bit}_c${code}_p$polarity] $polarity $::half
}

set weak_passes    [expr {[read_right 0 0 0] && [read_right 1 0 1]}]
set weak_fails     [expr {![read_right 0 3 0] && ![read_right 1 3 1]}]
set nominal_passes [expr {[read_right 1 3 0] && [read_right 0 3 1]}]

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
foreach polarity {0 1} {
    for {set code 0} {$code <= 3} {incr code} {
        set key $code,$polarity
        set tag ${code}_pol$polarity
        puts [format "decision%s_ns = %.4f" $tag $time(weak,$key)]
        puts [format "diff%s_mv = %.2f" $tag $diff(weak,$key)]
        puts [format "p12_decision%s_ns = %.4f" $tag $time(p12,$key)]
        puts [format "p12_diff%s_mv = %.2f" $tag $diff(p12,$key)]
        puts [format "m12_decision%s_ns = %.4f" $tag $time(m12,$key)]
        puts [format "m12_diff%s_mv = %.2f" $tag $diff(m12,$key)]
        puts [format "out_wl%s_v = %.4f" $tag $out($key)]
        puts [format "xd_wl%s_mv = %.2f" $tag $xd($key)]
        if {$code > 0} {
            puts [format "dc_thr%d_pol%d_mv = %.2f" $code $polarity [figure dc_thr${code}_pol${polarity}_mv]]
            puts "dead_wrong$tag = $wrong($key)"
        }
    }
}
puts [format "polarity_mv = %.2f" $polarity_mv]
puts "order_ok = $order_ok"
puts [format "order_margin_ns = %.4f" $order_margin]
puts "offset_order_ok = $offset_order_ok"
puts [format "offset_p12_cross_ns = %.4f" [cross_margin p12]]
puts [format "offset_m12_cross_ns = %.4f" [cross_margin m12]]
puts [format "offset_spread_mv = %.2f" $spread]
puts "dead_wrong = $dead_wrong"
puts "weak_passes = $weak_passes"
puts "weak_fails = $weak_fails"
puts "nominal_passes = $nominal_passes"
puts [format "thr_error_mv = %.2f" $thr_error]
puts [format "sag_mv = %.2f" [expr {1000.0 * $sag}]]
puts [format "vbn_mv = %.2f" [expr {1000.0 * $vbn}]]
puts [format "vbs_mv = %.2f" [expr {1000.0 * $vbs}]]
puts "high_ns = [figure high_ns]"
