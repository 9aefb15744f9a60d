#!/usr/bin/env tclsh
# ==============================================================================
# test_access_search.tcl  known answers for the access-time method
# ==============================================================================
# The stand-in memory reads a word right once its high phase passes that
# read's need, 1.31 ns for the slow read. Its master node crosses 20 ps
# before the need less the CAPCLK delay, so the decision transient sets the
# phase one 100 ps step above that, 1.39 ns, and the read at 1.29 ns fails.
# Q follows the falling edge through 500 ohm and 1 pF, 0.3466 ns to half
# supply, so access_ns is 1.7366 ns whichever read is the slow one. A
# crossing 0.2 ns early or late puts the estimate two steps off, and the
# confirming reads walk it back to the same answer. A stand-in that never
# reads right or has no master node must stop with the method's own error.
# A master node that rests between 20 % of VDD and VDD/2 until it decides
# is timed by its fall into the logic level, with the same answer. Failed
# measures that the method allows for print ngspice errors of their own and
# do not count.

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc run_deck {deck} {
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set figures [dict create]
    foreach name {access_ns phase_ns q_ns dec_ns phase_steps} {
        if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { dict set figures $name $value }
    }
    set error [regexp -line {^Error: access: } $output]
    return [list $figures $error]
}

proc check {name ok detail} {
    global passed failed
    if {$ok} { incr passed } else { incr failed ; puts "FAIL $name: $detail" }
}

proc near {figures name value tolerance} {
    if {![dict exists $figures $name]} { return 0 }
    set got [dict get $figures $name]
    return [expr {[string is double -strict $got] && abs($got - $value) <= $tolerance}]
}

cd $cases

# known answer, both orders
foreach deck {access_standin_zero_slow.sp access_standin_one_slow.sp access_standin_midrest.sp access_standin_crosses_early.sp access_standin_crosses_late.sp} {
    lassign [run_deck $deck] figures error
    set ok [expr {!$error && [near $figures phase_ns 1.39 0.002] && [near $figures q_ns 0.3466 0.005]
                  && [near $figures access_ns 1.7366 0.005] && [near $figures dec_ns 0.81 0.005]}]
    check $deck $ok "error $error, figures $figures"
}

# the walk from an estimate two steps short or long
foreach {deck steps} {access_standin_zero_slow.sp 0 access_standin_crosses_early.sp 2 access_standin_crosses_late.sp -2} {
    lassign [run_deck $deck] figures error
    check "$deck walks $steps steps" [near $figures phase_steps $steps 0.001] "figures $figures"
}

# bad inputs: each must stop with an error and print no access time
foreach deck {access_standin_never.sp access_standin_nomaster.sp} {
    lassign [run_deck $deck] figures error
    check $deck [expr {$error && ![dict exists $figures access_ns]}] "error $error, figures $figures"
}

puts "access search: $passed passed, $failed failed"
exit [expr {$failed > 0}]
