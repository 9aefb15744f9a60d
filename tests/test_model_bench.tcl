#!/usr/bin/env tclsh
# ==============================================================================
# test_model_bench.tcl  known answers for the model bench's own steps
# ==============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set tool    [file join $root scripts model_bench.tcl]
set cases   [file join $root tests cases model_bench]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_bench_test_[pid]]
source [file join $root tests checks.tcl]

proc run {args} {
    global root tool
    set status [catch {exec sh -c "cd '$root' && tclsh '$tool' [join $args]" 2>@1} output]
    return [list $status [string trim $output]]
}

proc value {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} { return $value }
    return ""
}

proc near {value want tolerance} {
    expr {[string is double -strict $value] && abs($value - $want) <= $tolerance}
}

# ------------------------------------------------------------------------------
# The model's access search
# ------------------------------------------------------------------------------
# Phase: T_WL + THR_C0 C / I + T_COMP + T_CAPTURE. Access: that plus the
# 0.1 ns step and T_CQ. A factor of 2 on the slope term moves the first
# case by 20 ps and the second by 200 ps, and a wrong sign on T_CAPTURE by
# 200 and 300 ps.
foreach {name phase access} {fast_cell 0.92 1.32 slow_cell 1.60 2.15} {
    set dir [file join $scratch $name]
    file mkdir $dir
    file copy -force [file join $cases $name.svh] [file join $dir model_params.svh]
    lassign [run access $dir] status output
    check "$name: search ran" [expr {$status == 0}]
    check "$name: phase [value $output model_phase_ns] near $phase" [near [value $output model_phase_ns] $phase 0.002]
    check "$name: access [value $output model_access_ns] near $access" [near [value $output model_access_ns] $access 0.002]
}

set dir [file join $scratch missing]
file mkdir $dir
check "no parameter file fails" [expr {[lindex [run access $dir] 0] != 0}]

set dir [file join $scratch garbled]
file mkdir $dir
file copy -force [file join $cases garbled.svh] [file join $dir model_params.svh]
check "a garbled parameter file fails" [expr {[lindex [run access $dir] 0] != 0}]

# ------------------------------------------------------------------------------
# Shipped against characterised parameters
# ------------------------------------------------------------------------------
# Two of fast_cell.svh's parameters are stale in stale_two.svh, whichever
# file is taken as shipped; two more differ inside the tolerance.
foreach {shipped characterised} {fast_cell stale_two stale_two fast_cell} {
    lassign [run stale [file join $cases $shipped.svh] [file join $cases $characterised.svh]] status output
    check "$shipped against $characterised: [value $output stale_parameters] stale, want 2" \
        [expr {$status == 0 && [value $output stale_parameters] eq "2"}]
}
lassign [run stale [file join $cases fast_cell.svh] [file join $cases fast_cell.svh]] status output
check "a set against itself: none stale" [expr {$status == 0 && [value $output stale_parameters] eq "0"}]
foreach {shipped characterised} {fast_cell stale_missing stale_missing fast_cell
                                 garbled fast_cell fast_cell nothing} {
    check "$shipped against $characterised fails" \
        [expr {[lindex [run stale [file join $cases $shipped.svh] [file join $cases $characterised.svh]] 0] != 0}]
}

# ------------------------------------------------------------------------------
# Deck figures
# ------------------------------------------------------------------------------
set names {t_wl_ns t_capture_ns t_cq_ns}
lassign [run figures [file join $cases deck_good.log] {*}$names] status output
check "good log read" [expr {$status == 0}]
check "good log: capture time" [near [value $output t_capture_ns] -0.11143 1e-9]
check "good log: wordline" [near [value $output t_wl_ns] 0.269041 1e-9]
foreach bad {deck_error deck_garbled deck_missing} {
    check "$bad fails" [expr {[lindex [run figures [file join $cases $bad.log] {*}$names] 0] != 0}]
}
check "a missing log fails" [expr {[lindex [run figures [file join $cases nothing.log] {*}$names] 0] != 0}]

# A failed measure that the access search allows for passes in the access
# deck's log and nowhere else.
set access_names {phase_ns q_ns access_ns}
lassign [run figures [file join $cases access.log] {*}$access_names] status output
check "access log with an allowed failed measure read" [expr {$status == 0 && [near [value $output access_ns] 1.7366 1e-9]}]
check "the same failed measure in another deck fails" \
    [expr {[lindex [run figures [file join $cases deck_measure.log] {*}$access_names] 0] != 0}]

# ------------------------------------------------------------------------------
# Decision and recovery times of the column deck
# ------------------------------------------------------------------------------
# Stand-ins with master edges at known times run the column deck's own
# search. The master enters the read's logic level (20 % or 80 % of VDD)
# 16 ps after its 20 ps edge starts, thr0 is 2 ps of
# ramp, code 3 takes 20 ps (MPOL 0) and 30 ps (MPOL 1). The slower read and
# the slower test read are picked whichever order they come in.
proc column {name} {
    global root cases scratch
    set log [file join $scratch $name.log]
    catch {exec sh -c "cd '$root' && ngspice -b '[file join $cases model_column_standin_$name.sp]'" > $log 2>@1}
    return $log
}

foreach {name comp recover} {read0_slow 0.914 0.282 read1_slow 0.914 0.272 on_side 0.714 0.272} {
    set log [column $name]
    lassign [run figures $log t_comp_ns t_recover_ns t_read0_ns] status output
    check "$name: read" [expr {$status == 0}]
    check "$name: decision [value $output t_comp_ns] near $comp" [near [value $output t_comp_ns] $comp 0.001]
    check "$name: recovery [value $output t_recover_ns] near $recover" [near [value $output t_recover_ns] $recover 0.001]
}
check "on_side: a read decided at once counts from the wordline" \
    [near [value [lindex [run figures [column on_side] t_read0_ns] 1] t_read0_ns] -0.002 0.0005]
check "a master that never crosses fails" [expr {[lindex [run figures [column never] t_comp_ns t_recover_ns] 0] != 0}]

file delete -force $scratch
puts "test_model_bench: $passed passed, $failed failed"
exit [expr {$failed > 0}]
