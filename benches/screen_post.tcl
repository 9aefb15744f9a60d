#!/usr/bin/env tclsh
# ==============================================================================
# screen_post.tcl  timed thresholds, sag and bias kick of the screen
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

# wrdata writes a time column before every vector. Returns a list of columns
# (time, then each vector), all of equal length.
set signals {wl cout bl blb bl1 blb1 vbn}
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

# Extreme of values from time from on: min or max
proc extreme {times values which from} {
    set best ""
    foreach t $times v $values {
        if {$t < $from} { continue }
        if {$best eq "" || ($which eq "min" ? $v < $best : $v > $best)} { set best $v }
    }
    return $best
}

# ------------------------------------------------------------------------------
# One run: wordline time, decision time, slope, sag and bias kick
# ------------------------------------------------------------------------------
# The decision is the last crossing of VDD/2 by COUT towards the expected
# data (polarity 1 reads 1, so COUT ends high). A COUT that sits on the right
# side from the wordline on decides at the wordline. A COUT that ends on the
# wrong side has not decided, which is an error.
proc measure {run polarity vdd} {
    set times [lindex $run 0]
    set half [expr {$vdd / 2.0}]
    set wl [crossing $times [column $run wl] $half rise first]
    if {$wl eq ""} { fail "the wordline never rises" }

    set cout [column $run cout]
    set direction [expr {$polarity ? "rise" : "fall"}]
    set final [lindex $cout end]
    if {$polarity ? $final < $half : $final > $half} { fail "COUT never reaches the expected data" }
    set decision [crossing $times $cout $half $direction last $wl]
    if {$decision eq ""} { set decision $wl }

    # differential towards the expected data over 0.2 to 1.0 ns after the wordline
    set bl [column $run bl]
    set blb [column $run blb]
    set sign [expr {$polarity ? 1.0 : -1.0}]
    set early [expr {$wl + 0.2e-9}]
    set late [expr {$wl + 1.0e-9}]
    set start [expr {$sign * ([value_at $times $bl $early] - [value_at $times $blb $early])}]
    set end [expr {$sign * ([value_at $times $bl $late] - [value_at $times $blb $late])}]
    set slope [expr {($end - $start) / ($late - $early)}]
    if {$slope <= 0} { fail "the weak cell builds no differential towards the expected data" }

    # the line that stays high: BLB when a 0 is read, BL when a 1 is read
    set sag 0.0
    foreach {stay} [expr {$polarity ? {bl bl1} : {blb blb1}}] {
        set values [column $run $stay]
        set drop [expr {[value_at $times $values $wl] - [extreme $times $values min $wl]}]
        if {$drop > $sag} { set sag $drop }
    }

    set vbn [column $run vbn]
    set before [value_at $times $vbn $wl]
    set kick [expr {max([extreme $times $vbn max $wl] - $before, $before - [extreme $times $vbn min $wl])}]
    return [dict create wl $wl decision $decision slope $slope sag $sag kick $kick]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
set figures [read_figures [file join $folder screen_figures.txt]]
foreach name {vdd high_ns q0_p0 q1_p0} {
    if {![dict exists $figures $name]} { fail "screen_figures.txt has no $name" }
}
set vdd [dict get $figures vdd]

set error 0.0
set sag 0.0
set kick 0.0
foreach polarity {0 1} {
    for {set code 0} {$code <= 3} {incr code} {
        set run [read_run [file join $folder screen_c${code}_p${polarity}.txt]]
        set result($code) [measure $run $polarity $vdd]
        set sag [expr {max($sag, [dict get $result($code) sag])}]
        set kick [expr {max($kick, [dict get $result($code) kick])}]
        puts [format "decision%d_pol%d_ns = %.4f" $code $polarity \
            [expr {([dict get $result($code) decision] - [dict get $result($code) wl]) * 1e9}]]
    }
    set slope [dict get $result(0) slope]
    puts [format "slope_pol%d_mv_ns = %.4g" $polarity [expr {$slope * 1e-6}]]
    for {set code 1} {$code <= 3} {incr code} {
        set extra [expr {[dict get $result($code) decision] - [dict get $result(0) decision]}]
        set timed [expr {1000.0 * $slope * $extra}]
        set timed_of($code,$polarity) $timed
        set dc_name dc_thr${code}_pol${polarity}_mv
        if {![dict exists $figures $dc_name]} { fail "screen_figures.txt has no $dc_name" }
        set error [expr {max($error, abs($timed - [dict get $figures $dc_name]))}]
        puts [format "timed_thr%d_pol%d_mv = %.4g" $code $polarity $timed]
    }
}

set disagreement 0.0
for {set code 1} {$code <= 3} {incr code} {
    set disagreement [expr {max($disagreement, abs($timed_of($code,0) - $timed_of($code,1)))}]
}

# timed read of 0s: word 0 of column 0 is the weak cell, column 1 a nominal one
set half [expr {$vdd / 2.0}]
set weak_fails [expr {[dict get $figures q0_p0] > $half}]
set nominal_passes [expr {[dict get $figures q1_p0] < $half}]

puts [format "thr_error_mv = %.4g" $error]
puts [format "polarity_mv = %.4g" $disagreement]
puts [format "sag_mv = %.4g" [expr {1000.0 * $sag}]]
puts [format "vbn_mv = %.4g" [expr {1000.0 * $kick}]]
puts "weak_fails = $weak_fails"
puts "nominal_passes = $nominal_passes"
