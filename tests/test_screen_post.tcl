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

proc case {name options} {
    global scratch
    set folder [file join $scratch $name]
    screen_case::write_case $folder $options
    return [run $folder]
}

# Differentials at decision are 80 mV/ns times the decision time.
set weak_times {pol0 {0.50 1.20 1.90 2.40} pol1 {0.70 1.35 2.00 2.60}}
set plain [dict create \
    slope 0.08 \
    weak $weak_times \
    p12 {pol0 {0.60 1.30 2.00 2.60} pol1 {0.60 1.25 1.90 2.50}} \
    m12 {pol0 {0.40 1.10 1.80 2.30} pol1 {0.80 1.45 2.10 2.70}} \
    dc {pol0 {90 150 190} pol1 {100 160 197}} \
    dead {c0_p0 right c0_p1 back}]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
lassign [case plain $plain] status figures output
check "plain case runs" [expr {$status == 0}]
check "code 3 pol 0 decides 2.40 ns after the wordline" [near $figures decision3_pol0_ns 2.40 0.005]
check "code 3 pol 0 decides at 192 mV" [near $figures diff3_pol0_mv 192 0.5]
check "code 1 pol 1 decides 1.35 ns after the wordline" [near $figures decision1_pol1_ns 1.35 0.005]
check "code 1 pol 1 decides at 108 mV" [near $figures diff1_pol1_mv 108 0.5]
check "code 0 pol 0 decides at 40 mV" [near $figures diff0_pol0_mv 40 0.5]
check "the +12 mV column pol 1 code 2 decides at 1.90 ns" [near $figures p12_decision2_pol1_ns 1.90 0.005]
check "the -12 mV column pol 0 code 3 decides at 184 mV" [near $figures m12_diff3_pol0_mv 184 0.5]
check "polarities differ by 16 mV at code 3" [near $figures polarity_mv 16 0.5]
check "order holds" [near $figures order_ok 1 0]
check "order margin is the 0.40 ns across to code 3 pol 0" [near $figures order_margin_ns 0.40 0.005]
check "offset columns keep the order" [near $figures offset_order_ok 1 0]
check "+12 mV cross margin is 0.50 ns" [near $figures offset_p12_cross_ns 0.50 0.005]
check "-12 mV cross margin is 0.20 ns" [near $figures offset_m12_cross_ns 0.20 0.005]
check "offset spread is 16 mV" [near $figures offset_spread_mv 16 0.5]
check "threshold error is the 11 mV of code 3 pol 1" [near $figures thr_error_mv 11 0.5]
check "DC threshold passed through" [near $figures dc_thr3_pol1_mv 197 0.01]
check "dead column reads wrong, code 0 not judged" [near $figures dead_wrong 1 0]
check "COUT of column 0 at the wordline, pol 0" [near $figures out_wl3_pol0_v 0.53 0.001]
check "COUT of column 1 at the wordline, pol 1" [near $figures out_wl2_pol1_v 0.72 0.001]
check "X - D of column 0 at the wordline" [near $figures xd_wl2_pol0_mv 5 0.2]
check "X - D of column 1 at the wordline" [near $figures xd_wl1_pol1_mv -7 0.2]
check "no sag" [near $figures sag_mv 0 0.01]
check "no VBN excursion" [near $figures vbn_mv 0 0.01]
check "no VBS excursion" [near $figures vbs_mv 0 0.01]
check "weak cell passes at code 0" [near $figures weak_passes 1 0]
check "weak cell fails at code 3" [near $figures weak_fails 1 0]
check "nominal cell passes at code 3" [near $figures nominal_passes 1 0]
check "high phase passed through" [near $figures high_ns 2.4 0.001]

lassign [case at_wordline [dict replace $plain weak {pol0 {0 1.20 1.90 2.40} pol1 {0.70 1.35 2.00 2.60}}]] status figures
check "a sense output right from the start decides at the wordline" [near $figures decision0_pol0_ns 0 0.005]
check "and at no differential" [near $figures diff0_pol0_mv 0 0.5]

lassign [case glitch [dict replace $plain glitch c3_p1]] status figures
check "an early crossing that returns is passed over" [near $figures decision3_pol1_ns 2.60 0.005]

lassign [case steep [dict replace $plain slope 0.16]] status figures
check "twice the slope doubles the differential" [near $figures diff3_pol0_mv 384 1]

# ------------------------------------------------------------------------------
# Order, offsets and the dead column
# ------------------------------------------------------------------------------
# A break in one place, once in each polarity
foreach {label weak} [list \
        within_pol1 {pol0 {0.50 1.20 1.90 2.40} pol1 {0.70 1.35 2.00 1.95}} \
        within_pol0 {pol0 {0.70 1.35 2.00 1.95} pol1 {0.50 1.20 1.90 2.40}} \
        cross_pol0  {pol0 {0.50 1.20 1.90 2.40} pol1 {1.25 1.35 2.00 2.60}} \
        cross_pol1  {pol0 {1.25 1.35 2.00 2.60} pol1 {0.50 1.20 1.90 2.40}}] {
    lassign [case order_$label [dict replace $plain weak $weak]] status figures
    check "order broken ($label)" [near $figures order_ok 0 0]
    check "order margin is -0.05 ns ($label)" [near $figures order_margin_ns -0.05 0.005]
}

lassign [case polarity_swapped [dict replace $plain weak {pol0 {0.70 1.35 2.00 2.60} pol1 {0.50 1.20 1.90 2.40}}]] status figures
check "polarity difference found either way round" [near $figures polarity_mv 16 0.5]

lassign [case offset_cross [dict replace $plain m12 {pol0 {0.40 1.10 1.80 2.05} pol1 {0.80 1.45 2.10 2.70}}]] status figures
check "a planted offset that breaks the cross order gives a negative margin" [near $figures offset_m12_cross_ns -0.05 0.005]
check "it keeps the order within each polarity" [near $figures offset_order_ok 1 0]
check "the weak columns' order is untouched" [near $figures order_ok 1 0]

foreach role {p12 m12} {
    set broken [dict replace $plain $role {pol0 {0.60 1.30 2.00 2.60} pol1 {0.60 1.25 1.20 2.50}}]
    lassign [case offset_within_$role $broken] status figures
    check "the $role column out of order within a polarity" [near $figures offset_order_ok 0 0]
}

foreach {label dead} {right {c0_p0 right c2_p1 right} back {c0_p0 right c1_p0 back}} {
    lassign [case dead_$label [dict replace $plain dead $dead]] status figures
    check "a dead column that reads right once is seen ($label)" [near $figures dead_wrong 0 0]
}

# ------------------------------------------------------------------------------
# Worst of several, in both orders
# ------------------------------------------------------------------------------
foreach {label first second} {first c2_p0 c1_p1 second c1_p1 c2_p0} {
    set options [dict replace $plain sag [list $first 3 0.030] vbn [list $first 0.007] vbs [list $second 0.004]]
    lassign [case worst_$label $options] status figures
    check "sag of 30 mV found ($label order)" [near $figures sag_mv 30 0.5]
    check "VBN excursion of 7 mV found ($label order)" [near $figures vbn_mv 7 0.2]
    check "VBS excursion of 4 mV found apart from VBN ($label order)" [near $figures vbs_mv 4 0.2]
}
lassign [case sag_neighbour [dict replace $plain sag {c3_p1 5 0.020}]] status figures
check "sag of the neighbour copy counts" [near $figures sag_mv 20 0.5]

lassign [case error_pol0 [dict replace $plain dc {pol0 {90 150 180} pol1 {100 160 200}}]] status figures
check "threshold error of 12 mV found on polarity 0" [near $figures thr_error_mv 12 0.5]

# ------------------------------------------------------------------------------
# Timed reads
# ------------------------------------------------------------------------------
foreach {label q name expected} {
    weak_wrong_code0_p0 {q0_c0_p0 1.2} weak_passes 0
    weak_wrong_code0_p1 {q1_c0_p1 0.0} weak_passes 0
    weak_right_code3_p0 {q0_c3_p0 0.0} weak_fails 0
    weak_right_code3_p1 {q1_c3_p1 1.2} weak_fails 0
    nominal_wrong_p0    {q1_c3_p0 1.2} nominal_passes 0
    nominal_wrong_p1    {q0_c3_p1 0.0} nominal_passes 0} {
    lassign [case $label [dict replace $plain q $q]] status figures
    check "$label gives $name = $expected" [near $figures $name $expected 0]
}

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
lassign [case stuck [dict replace $plain stuck c2_p1]] status
check "a weak read that never decides fails" [expr {$status != 0}]

lassign [case no_dc [dict replace $plain drop dc_thr2_pol1_mv]] status
check "a figure file without a DC threshold fails" [expr {$status != 0}]

lassign [case no_q [dict replace $plain drop q1_c3_p1]] status
check "a figure file without a timed read fails" [expr {$status != 0}]

set folder [file join $scratch missing]
screen_case::write_case $folder $plain
file delete [file join $folder screen_c1_p1.txt]
lassign [run $folder] status
check "a missing run fails" [expr {$status != 0}]

set folder [file join $scratch garbled_run]
screen_case::write_case $folder $plain
set handle [open [file join $folder screen_c0_p0.txt] a]
puts $handle " 7.0e-09 oops"
close $handle
lassign [run $folder] status
check "a garbled run fails" [expr {$status != 0}]

set folder [file join $scratch garbled_figure]
screen_case::write_case $folder $plain
set handle [open [file join $folder screen_figures.txt] a]
puts $handle "q0_c0_p0 = low"
close $handle
lassign [run $folder] status
check "a garbled figure fails" [expr {$status != 0}]

lassign [run [file join $scratch nothing_here]] status
check "a missing folder fails" [expr {$status != 0}]

file delete -force $scratch
puts "test_screen_post: $passed passed, $failed failed"
exit [expr {$failed > 0}]
