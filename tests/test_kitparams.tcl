#!/usr/bin/env tclsh
# ==============================================================================
# test_kitparams.tcl  known-answer tests of the kit figure extractor
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases kitparams]
set script [file join $root scripts kitparams.tcl]
source $script

source [file join $root tests checks.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ------------------------------------------------------------------------------
# Known curves
# ------------------------------------------------------------------------------
set good [file join $cases good]
set gate [kitparams::read_curve [file join $good kit_ntest_vg.dat]]
set drain [kitparams::read_curve [file join $good kit_ntest_vd.dat]]
lassign [kitparams::extract n 2 1 0.6 $gate $drain] vth kp lambda
check "nmos vth 0.40" [near $vth 0.40 0.002]
check "nmos kp 300u" [near $kp 300e-6 3e-6]
check "nmos lambda 0.20" [near $lambda 0.20 0.002]

set gate [kitparams::read_curve [file join $good kit_ptest_vg.dat]]
set drain [kitparams::read_curve [file join $good kit_ptest_vd.dat]]
lassign [kitparams::extract p 6 0.3 0.6 $gate $drain] vth kp lambda
check "pmos vth -0.45" [near $vth -0.45 0.002]
check "pmos kp 80u" [near $kp 80e-6 0.8e-6]
check "pmos lambda 0.30" [near $lambda 0.30 0.003]

# W/L enters K' once, so swapping W and L must move K' by (W/L)^2
lassign [kitparams::extract p 0.3 6 0.6 $gate $drain] vth kp lambda
check "pmos kp with W and L swapped" [near $kp [expr {80e-6 * 400}] 0.4e-3]

check "type other than n or p" [catch {kitparams::extract x 1 1 0.6 $gate $drain}]

# ------------------------------------------------------------------------------
# Command line, good and bad folders
# ------------------------------------------------------------------------------
set status [catch {exec tclsh $script $good} output]
check "good folder exits 0" [expr {$status == 0}]
check "good folder prints ntest_vth_v" [regexp {ntest_vth_v = 0\.4000} $output]
check "good folder prints ptest_vth_v" [regexp {ptest_vth_v = -0\.4500} $output]
check "good folder prints ptest_kp_ua_v2" [regexp {ptest_kp_ua_v2 = 80\.00} $output]

foreach bad {garbled missing unnamed nonexistent} {
    set status [catch {exec tclsh $script [file join $cases $bad]} output]
    check "$bad folder exits non-zero" [expr {$status != 0}]
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
