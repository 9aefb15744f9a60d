#!/usr/bin/env tclsh
# ==============================================================================
# test_qcheck.tcl  known answers for the data-out bit counter
# ==============================================================================

set root  [file dirname [file dirname [file normalize [info script]]]]
set tool  [file join $root benches qcheck.tcl]
set cases [file join $root tests cases]
set passed 0
set failed 0

proc run {args} {
    global tool
    set status [catch {exec tclsh $tool {*}$args 2>@1} output]
    return [list $status [string trim $output]]
}

proc expect_value {name args} {
    global passed failed
    set answer [lindex $args end]
    lassign [run {*}[lrange $args 0 end-1]] status output
    if {$status == 0 && $output eq $answer} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: got '$output' (status $status), want '$answer'"
    }
}

proc expect_error {name args} {
    global passed failed
    lassign [run {*}$args] status output
    if {$status != 0} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: passed with '$output'"
    }
}

set trace $cases/qcheck_trace.txt

# known answers
expect_value all_right     bits 1.2 $trace $cases/qcheck_expect_right.txt    "bits = 32"
expect_value one_wrong     bits 1.2 $trace $cases/qcheck_expect_onewrong.txt  "bits = 31"
expect_value levels        bits 1.2 $trace $cases/qcheck_expect_levels.txt    "bits = 16"
expect_value before_edge   bits 1.2 $trace $cases/qcheck_expect_early.txt     "bits = 16"
expect_value two_traces    bits 1.2 $trace $cases/qcheck_expect_right.txt \
                                    $trace $cases/qcheck_expect_onewrong.txt  "bits = 63"

# the threshold follows the supply: at 0.6 V q1 (0.55 V) reads 1, at 2.4 V
# every 1.2 V level reads 0
expect_value low_supply    bits 0.6 $trace $cases/qcheck_expect_levels.txt    "bits = 15"
expect_value high_supply   bits 2.4 $trace $cases/qcheck_expect_levels.txt    "bits = 9"

# bad inputs
expect_error missing_trace  bits 1.2 $cases/none.txt $cases/qcheck_expect_right.txt
expect_error missing_expect bits 1.2 $trace $cases/none.txt
expect_error garbled        bits 1.2 $cases/qcheck_garbled.txt $cases/qcheck_expect_right.txt
expect_error backwards      bits 1.2 $cases/qcheck_backwards.txt $cases/qcheck_expect_right.txt
expect_error no_column      bits 1.2 $cases/qcheck_nocolumn.txt $cases/qcheck_expect_right.txt
expect_error bad_word       bits 1.2 $trace $cases/qcheck_expect_badword.txt
expect_error outside        bits 1.2 $trace $cases/qcheck_expect_outside.txt
expect_error bad_supply     bits -1 $trace $cases/qcheck_expect_right.txt
expect_error no_arguments   bits

puts "qcheck: $passed passed, $failed failed"
exit [expr {$failed > 0}]
