#!/usr/bin/env tclsh
# ==============================================================================
# test_model.tcl  known answers for the timed macro model
# ==============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set model   [file join $root model lugcellmargin.sv]
set bench   [file join $root tests cases model_tb.sv]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model_test_[pid]]
source [file join $root tests checks.tcl]
file mkdir $scratch

# ------------------------------------------------------------------------------
# Parameter sets
# ------------------------------------------------------------------------------
# The model's defaults are the shipped tt set and the datasheet's timing.
set defaults [dict create T_SETUP_NS 0.5 T_SETUP_TEST_NS 1.0 T_HOLD_NS 0.35 T_WAKE_NS 60.0]
set handle [open [file join $root model corners tt.svh]]
set items [regexp -all -inline {\.([A-Z0-9_]+)\(([^)]+)\)} [read $handle]]
close $handle
foreach {-> name value} $items {
    dict set defaults $name $value
}
check "the tt set gives 14 parameters, none of the timing" \
    [expr {[llength $items] == 3 * 14 && [dict size $defaults] == 18}]

# Slow cell and wide polarity split, so the slope term and the code-2
# thresholds each move the shortest high phase by far more than 5 ps
set second [dict create \
    T_WL_NS      0.46  I_CELL_UA    8.0   C_BL_FF         60.0 \
    THR_C0_MV    12.0  THR_C1_P0_MV 21.0  THR_C1_P1_MV    19.0 \
    THR_C2_P0_MV 48.0  THR_C2_P1_MV 30.0  THR_C3_P0_MV    75.0 \
    THR_C3_P1_MV 60.0  T_COMP_NS    1.10  T_RECOVER_NS    0.95 \
    T_CAPTURE_NS 0.22  T_CQ_NS      0.49  T_SETUP_NS      0.42 \
    T_SETUP_TEST_NS 0.85 T_HOLD_NS  0.27  T_WAKE_NS       52.9]

# T_WL + thr C / (I scale) + T_COMP (+ T_RECOVER) + T_CAPTURE, in ns
proc shortest_high {set threshold scale recover} {
    set slope [expr {[dict get $set I_CELL_UA] * $scale / [dict get $set C_BL_FF]}]
    expr {[dict get $set T_WL_NS] + 1.0e-3 * [dict get $set $threshold] / $slope
          + [dict get $set T_COMP_NS] + $recover * [dict get $set T_RECOVER_NS]
          + [dict get $set T_CAPTURE_NS]}
}

# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------
proc tool {args} {
    set status [catch {exec {*}$args 2>@1} output]
    return [list $status [string trim $output]]
}

proc overrides {set} {
    set options {}
    dict for {name value} $set {
        lappend options -Pmodel_tb.SECOND_$name=$value
    }
    return $options
}

# A compile counts only if iverilog said nothing, since it reports a
# garbled -P value on its output and still exits with 0
proc compile {image set} {
    global model bench compile_output
    lassign [tool iverilog -g2012 {*}[overrides $set] -o $image $model $bench] status compile_output
    return [expr {$status == 0 && $compile_output eq "" && [file exists $image]}]
}

proc results {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

proc near {figures name expected} {
    if {![dict exists $figures $name]} { return 0 }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} { return 0 }
    expr {abs($value - $expected) <= 0.005}
}

proc equals {figures name expected} {
    expr {[dict exists $figures $name] && [dict get $figures $name] eq $expected}
}

# ------------------------------------------------------------------------------
# Model alone at its defaults
# ------------------------------------------------------------------------------
set alone [file join $scratch alone.vvp]
lassign [tool iverilog -g2012 -s lugcellmargin -o $alone $model] status output
check "model compiles alone without messages: $output" [expr {$status == 0 && $output eq ""}]
lassign [tool vvp -n $alone] status output
check "model runs at its defaults: $output" [expr {$status == 0 && ![string match *FATAL* $output]}]

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
set image [file join $scratch model_tb.vvp]
check "bench compiles with the second set" [compile $image $second]

set start [clock milliseconds]
lassign [tool vvp -n $image] status output
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
set figures [results $output]
check "bench runs to its end" [expr {$status == 0 && [regexp -line {^model_tb done} $output]
                                    && ![string match *FATAL* $output]}]

check "checkerboard reads back" [equals $figures checkerboard_bits 512]

set want [shortest_high $defaults THR_C0_MV 1.0 0]
check "shortest high phase at the defaults near $want" [near $figures first_shortest_ns $want]
set want [shortest_high $second THR_C0_MV 1.0 0]
check "shortest high phase at the second set near $want" [near $figures second_shortest_ns $want]
set want [shortest_high $second THR_C2_P0_MV 1.0 1]
check "code 2 MPOL 0 at the second set near $want" [near $figures second_code2_pol0_shortest_ns $want]
set want [shortest_high $second THR_C2_P1_MV 1.0 1]
check "code 2 MPOL 1 at the second set near $want" [near $figures second_code2_pol1_shortest_ns $want]

# weak cell at word 5 bit 3, scale 0.05, read at 2.4 ns
set want [shortest_high $defaults THR_C3_P1_MV 0.05 1]
check "weak cell at code 3 near $want" [near $figures weak_code3_shortest_ns $want]
check "weak one right at code 0"           [equals $figures weak_code0_one           1111111111111111]
check "weak zero right at code 0"          [equals $figures weak_code0_zero          0000000000000000]
check "weak one wrong at code 3, MPOL 1"   [equals $figures weak_code3_same_one      1111111111110111]
check "weak zero wrong at code 3, MPOL 0"  [equals $figures weak_code3_same_zero     0000000000001000]
check "weak one right at code 3, MPOL 0"   [equals $figures weak_code3_opposite_one  0000000000001000]
check "weak zero right at code 3, MPOL 1"  [equals $figures weak_code3_opposite_zero 1111111111110111]

check "stuck at 1"  [equals $figures stuck_one  0000000000010000]
check "stuck at 0"  [equals $figures stuck_zero 1110111111111111]

check "Q held through a write and an idle cycle" [equals $figures write_idle_q 1011111011101111]

# power-down and wake
check "PD in a high phase waits"        [equals $figures pd_high_phase_q 1011111011101111]
check "Q low after entry"               [equals $figures pd_entered_q    0000000000000000]
check "reads dropped in power-down"     [equals $figures pd_read_q       0000000000000000]
check "read before the wake time"       [equals $figures wake_early_q    xxxxxxxxxxxxxxxx]
check "stopped clock enters at once"    [equals $figures pd_stopped_q    0000000000000000]
check "read at the wake time"           [equals $figures wake_ready_q    0001001000110100]
check "write before the wake time"      [equals $figures wake_write_q    xxxxxxxxxxxxxxxx]
check "data kept through power-down"    [equals $figures wake_kept_q     1011111011101111]

# setup, hold and supply
check "setup on A"          [equals $figures setup_a_q         xxxxxxxxxxxxxxxx]
check "setup on A met"      [equals $figures setup_a_met_q     1011111011101111]
check "setup on TM"         [equals $figures setup_tm_q        xxxxxxxxxxxxxxxx]
check "hold on D"           [equals $figures hold_d_word       0000111100001x11]
check "hold on D met"       [equals $figures hold_d_met_word   0000111100001111]
check "hold on D one word"  [equals $figures hold_d_other_word 1011111011101111]
check "supply dropped"      [equals $figures supply_q          xxxxxxxxxxxxxxxx]
check "supply back"         [equals $figures supply_after_q    1011111011101111]

# exactly the planted violations are reported, each on one line
set reports [regexp -all -inline -line {^model:.*$} $output]
set planted {
    {setup violation on A }
    {setup violation on TM }
    {hold violation on D\[2\] }
    {supply VDD = 0 }
    {access at .* after the releasing CLK falling edge}
}
check "six model reports: $reports" [expr {[llength $reports] == 6}]
foreach pattern $planted {
    set count [llength [lsearch -all -regexp $reports "^model: model_tb\\.first $pattern"]]
    set expected [expr {[string match {access*} $pattern] ? 2 : 1}]
    check "report '$pattern' $count times" [expr {$count == $expected}]
}

# ------------------------------------------------------------------------------
# Unusable parameters stop the model at time 0
# ------------------------------------------------------------------------------
foreach {name value} {
    I_CELL_UA -20.0
    I_CELL_UA 1e400
    C_BL_FF   -55.0
    C_BL_FF   0.0
    T_COMP_NS -0.9
    T_WAKE_NS -60.0
} {
    set image [file join $scratch fatal.vvp]
    file delete -force $image
    set set [dict replace $second $name $value]
    if {![compile $image $set]} {
        check "bench compiles with $name = $value" 0
        continue
    }
    lassign [tool vvp -n $image] status output
    check "$name = $value stops at time 0" [expr {$status != 0
        && [regexp -line "^FATAL: .*model: model_tb\\.second parameter $name " $output]
        && [regexp -line {^\s*Time: 0 } $output]
        && ![regexp -line {^checkerboard_bits} $output]}]
}

# a garbled value never reaches the model
set refused [expr {![compile [file join $scratch garbled.vvp] [dict replace $second C_BL_FF 55fF]]}]
check "garbled value refused" [expr {$refused && [string match "*invalid value*" $compile_output]}]

file delete -force $scratch
puts "test_model: bench ran in [format %.2f $seconds] s"
puts "test_model: $passed passed, $failed failed"
exit [expr {$failed > 0}]
