#!/usr/bin/env tclsh
# ==============================================================================
# bist_flow.tcl  lcm_bist through the kit's OpenROAD flow
# ==============================================================================

set name     bist_flow
set required {FLOW_HOME}
source [file join [file dirname [file normalize [info script]]] bist_common.tcl]

set sdc      [file join $root flow bist constraint.sdc]
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set results  [file join $work results ihp-sg13g2 bist base]
set logs     [file join $work logs ihp-sg13g2 bist base]

array set liberty {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
run [file join $work flow.log] make -C $env(FLOW_HOME) DESIGN_CONFIG=$config \
    WORK_HOME=$work NUM_CORES=1

set odb [file join $results 6_final.odb]
if {![file exists $odb]} { fail "no final database $odb" }

# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------
set route_json [file join $logs 5_2_route.json]
if {![file exists $route_json]} { fail "no route metrics $route_json" }
if {![regexp {"detailedroute__route__drc_errors"\s*:\s*(\d+)} [slurp $route_json] -> violations]} {
    fail "no detailedroute__route__drc_errors in $route_json"
}
puts "route_violations = $violations"

# ------------------------------------------------------------------------------
# Timing at each corner
# ------------------------------------------------------------------------------
# The flow's own extraction of the routed design
set spef [file join $results 6_final.spef]
if {![file exists $spef]} { fail "no extraction $spef" }

foreach corner {slow fast} {
    set session [file join $work sta_$corner.tcl]
    set channel [open $session w]
    puts $channel "read_db {$odb}"
    puts $channel "read_liberty {[file join $platform lib $liberty($corner)]}"
    puts $channel "read_sdc {$sdc}"
    puts $channel "set_propagated_clock \[all_clocks\]"
    puts $channel "read_spef {$spef}"
    puts $channel "report_checks -path_delay max -group_path_count 3"
    puts $channel "report_checks -path_delay min -group_path_count 3"
    puts $channel "puts \"setup_slack_ns = \[expr {\[sta::worst_slack_cmd max\] * 1e9}\]\""
    puts $channel "puts \"hold_slack_ns = \[expr {\[sta::worst_slack_cmd min\] * 1e9}\]\""
    close $channel

    set log [file join $work sta_$corner.log]
    run $log openroad -no_init -no_splash -exit $session
    set text [slurp $log]
    foreach check {setup hold} {
        if {![regexp -line "^${check}_slack_ns = (\\S+)\$" $text -> slack]
            || ![string is double -strict $slack] || abs($slack) > 1e6} {
            fail "$corner: no ${check} slack in $log"
        }
        puts [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
    }
}
