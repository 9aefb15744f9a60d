#!/usr/bin/env tclsh
# ==============================================================================
# bist_flow.tcl  lcm_bist through the kit's OpenROAD flow
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

if {![info exists env(FLOW_HOME)] || $env(FLOW_HOME) eq ""} {
    puts stderr "bist_flow: FLOW_HOME is not set"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] bist_flow]
} else {
    set work [file join $root build bist_flow]
}
file delete -force $work
file mkdir $work

set config   [file join $root flow bist config.mk]
set sdc      [file join $root flow bist constraint.sdc]
set platform [file join $env(FLOW_HOME) platforms ihp-sg13g2]
set results  [file join $work results ihp-sg13g2 bist base]
set logs     [file join $work logs ihp-sg13g2 bist base]

array set liberty {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# Every tool runs on one core, core 6 where the machine has it.
set core [expr {min(6, [exec nproc --all] - 1)}]
set pin  [list taskset -c $core]

proc fail {message} {
    puts stderr "bist_flow: $message"
    exit 1
}

proc run {log args} {
    if {[catch {exec {*}$::pin {*}$args > $log 2>@1}]} {
        fail "[lindex $args 0] failed, see $log"
    }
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
