# ==============================================================================
# test_cell_post.tcl  known-answer tests of the read SNM script
# ==============================================================================

set root   [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches cell_post.tcl]
set cases  [file join $root tests cases]
set passed 0
set failed 0

proc run_post {args} {
    global script
    set status [catch {exec tclsh $script {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code 1
        }
    } else {
        set code 0
    }
    return [list $code $output]
}

proc check {name ok detail} {
    global passed failed
    if {$ok} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Each pair is (q forced, qb forced) and the expected square side in mV. The
# step inverters switch at the threshold in the file name, so the lobes are
# rectangles. The gain-2 inverters give 250 mV by hand. The 30/60 and 70/40
# pairs put the smaller lobe on opposite sides.
set known {
    step_sym  {snm_step_sym_qb.dat snm_step_sym_q.dat} 500.0
    small_ul  {snm_step_30_qb.dat  snm_step_60_q.dat}  300.0
    small_lr  {snm_step_70_qb.dat  snm_step_40_q.dat}  300.0
    gain_2    {snm_gain2_qb.dat    snm_gain2_q.dat}    250.0
}
foreach {name files expected} $known {
    set paths [lmap file $files {file join $cases $file}]
    lassign [run_post {*}$paths] code output
    set value ""
    regexp {read_snm_mv = (\S+)} $output -> value
    set ok [expr {$code == 0 && [string is double -strict $value]
                  && abs($value - $expected) < 1.0}]
    check $name $ok "expected $expected, got \"$value\" (exit $code)"
}

# Lobes reported in order, upper left then lower right
lassign [run_post [file join $cases snm_step_30_qb.dat] [file join $cases snm_step_60_q.dat]] code output
check lobe_order [regexp {snm_lobes_mv: 300\.00 600\.00} $output] $output

# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
set good [file join $cases snm_gain2_q.dat]
foreach {name bad} {
    missing snm_missing.dat
    empty   snm_empty.dat
    garbled snm_garbled.dat
} {
    lassign [run_post [file join $cases $bad] $good] code output
    check $name [expr {$code != 0 && ![regexp {read_snm_mv =} $output]}] \
        "exit $code, output \"$output\""
}

lassign [run_post $good] code output
check one_argument [expr {$code != 0}] "exit $code"

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
