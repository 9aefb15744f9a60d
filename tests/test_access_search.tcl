#!/usr/bin/env tclsh
# ==============================================================================
# test_access_search.tcl  known answers for the access-time search
# ==============================================================================
# The stand-in memory reads right once its high phase passes 1.3 ns, and Q
# follows the falling edge through 500 ohm and 1 pF, which crosses half supply
# 0.3466 ns after the edge. The search must find 1.647 ns, less than one
# halving step (30 ps) above, whichever read is the slow one, and must fail
# when no phase up to 4 ns reads right.

set root  [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc search {deck} {
    global cases
    set status [catch {exec ngspice -b $deck 2>@1} output]
    set value ""
    regexp {access_ns\s*=\s*(\S+)} $output -> value
    set error [regexp -line {^Error: access search} $output]
    return [list $value $error]
}

proc check {name ok detail} {
    global passed failed
    if {$ok} { incr passed } else { incr failed ; puts "FAIL $name: $detail" }
}

cd $cases
foreach deck {access_standin_zero_slow.sp access_standin_one_slow.sp} {
    lassign [search $deck] value error
    set ok [expr {[string is double -strict $value] && $value >= 1.647 && $value < 1.647 + 0.035 && !$error}]
    check $deck $ok "access_ns = '$value'"
}

lassign [search access_standin_never.sp] value error
check access_standin_never.sp [expr {$error && $value eq ""}] "no error, access_ns = '$value'"

puts "access search: $passed passed, $failed failed"
exit [expr {$failed > 0}]
