#!/usr/bin/env tclsh
# ==============================================================================
# test_screen_post.tcl  known answers for the screen measurements
# ==============================================================================

set root  [file dirname [file dirname [file normalize [info script]]]]
set tool  [file join $root benches screen_post.tcl]
source [file join $root tests cases screen make_runs.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] screen_post_test_[pid]]
source [file join $root tests checks.tcl]

proc run {folder} {
    global tool
    set status [catch {exec tclsh $tool $folder 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return [list $status $figures $output]
}


proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} { return 0 }
    expr {abs([dict get $figures $name] - $expected) <= $tolerance}
}

set plain [dict create \
    slope 0.1e9 base 0.3e-9 \
    thresholds {pol0 {20 40 60} pol1 {22 44 66}} \
    dc {pol0 {25 40 60} pol1 {22 44 66}} \
    q {1.2 0.0}]

# ------------------------------------------------------------------------------
# Known thresholds
# ------------------------------------------------------------------------------
set folder [file join $scratch plain]
screen_case::write_case $folder $plain
lassign [run $folder] status figures output
check "plain case runs" [expr {$status == 0}]
check "timed code 1 pol 0 is 20 mV" [near $figures timed_thr1_pol0_mv 20 0.3]
check "timed code 3 pol 0 is 60 mV" [near $figures timed_thr3_pol0_mv 60 0.3]
check "timed code 3 pol 1 is 66 mV" [near $figures timed_thr3_pol1_mv 66 0.3]
check "slope is 100 mV/ns" [near $figures slope_pol0_mv_ns 100 0.5]
check "code 0 decides 0.28 ns after the wordline at 50 %" [near $figures decision0_pol0_ns 0.28 0.01]
check "error is the 5 mV of code 1 pol 0" [near $figures thr_error_mv 5 0.3]
check "polarities differ by 6 mV at code 3" [near $figures polarity_mv 6 0.3]
check "no sag" [near $figures sag_mv 0 0.01]
check "no kick" [near $figures vbn_mv 0 0.01]
check "weak cell fails" [near $figures weak_fails 1 0]
check "nominal cell passes" [near $figures nominal_passes 1 0]

# A slope twice as steep doubles every timed threshold for the same times.
set steep [dict replace $plain slope 0.2e9 thresholds {pol0 {40 80 120} pol1 {44 88 132}}]
set folder [file join $scratch steep]
screen_case::write_case $folder $steep
lassign [run $folder] status figures
check "steep slope gives 120 mV at code 3" [near $figures timed_thr3_pol0_mv 120 0.5]

# ------------------------------------------------------------------------------
# Worst of several, in both orders
# ------------------------------------------------------------------------------
foreach {label sag kick} {first {c2_p0 0.030} {c1_p1 0.007} second {c1_p1 0.030} {c2_p0 0.007}} {
    set folder [file join $scratch worst_$label]
    set options [dict replace $plain sag $sag kick $kick]
    screen_case::write_case $folder $options
    lassign [run $folder] status figures
    check "sag of 30 mV found ($label order)" [near $figures sag_mv 30 0.5]
    check "kick of 7 mV found ($label order)" [near $figures vbn_mv 7 0.2]
}
set folder [file join $scratch error_pol1]
screen_case::write_case $folder [dict replace $plain dc {pol0 {20 40 60} pol1 {22 44 58}}]
lassign [run $folder] status figures
check "error of 8 mV found on polarity 1" [near $figures thr_error_mv 8 0.3]

# ------------------------------------------------------------------------------
# Edges and reads
# ------------------------------------------------------------------------------
set folder [file join $scratch glitch]
screen_case::write_case $folder [dict replace $plain glitch c3_p0]
lassign [run $folder] status figures
check "a wrong-way glitch before the decision is passed over" [near $figures timed_thr3_pol0_mv 60 0.3]

set folder [file join $scratch weak_reads_right]
screen_case::write_case $folder [dict replace $plain q {0.0 0.0}]
lassign [run $folder] status figures
check "a weak cell read right is no fail" [near $figures weak_fails 0 0]
check "the nominal cell still passes" [near $figures nominal_passes 1 0]

set folder [file join $scratch nominal_reads_wrong]
screen_case::write_case $folder [dict replace $plain q {1.2 1.2}]
lassign [run $folder] status figures
check "a nominal cell read wrong is no pass" [near $figures nominal_passes 0 0]
check "the weak cell still fails" [near $figures weak_fails 1 0]

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
set folder [file join $scratch stuck]
screen_case::write_case $folder [dict replace $plain stuck c2_p1]
lassign [run $folder] status
check "COUT that never reaches the data fails" [expr {$status != 0}]

set folder [file join $scratch missing]
screen_case::write_case $folder $plain
file delete [file join $folder screen_c1_p1.txt]
lassign [run $folder] status
check "a missing run fails" [expr {$status != 0}]

set folder [file join $scratch garbled]
screen_case::write_case $folder $plain
set handle [open [file join $folder screen_c0_p0.txt] a]
puts $handle " 7.0e-09 oops"
close $handle
lassign [run $folder] status
check "a garbled run fails" [expr {$status != 0}]

set folder [file join $scratch no_dc]
screen_case::write_case $folder $plain
set handle [open [file join $folder screen_figures.txt] w]
puts $handle "* screen figures\nvdd = 1.2\nhigh_ns = 3.5\nq0_p0 = 1.2\nq1_p0 = 0"
close $handle
lassign [run $folder] status
check "a figure file without DC thresholds fails" [expr {$status != 0}]

lassign [run [file join $scratch nothing_here]] status
check "a missing folder fails" [expr {$status != 0}]

file delete -force $scratch
puts "test_screen_post: $passed passed, $failed failed"
exit [expr {$failed > 0}]
