# ==============================================================================
# bist_common.tcl  set-up shared by the self-test's flow benches
# ==============================================================================
# Sourced by bist_flow.tcl and bist_reset.tcl after they set `name`, the
# bench's name. Leaves root, config (the flow's design configuration) and
# work (the bench's own fresh folder) set, and the procs fail and run.

set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    global name
    puts stderr "$name: $message"
    exit 1
}

foreach variable $required {
    if {![info exists env($variable)] || $env($variable) eq ""} { fail "$variable is not set" }
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] $name]
} else {
    set work [file join $root build $name]
}
file delete -force $work
file mkdir $work

set config [file join $root flow bist config.mk]

# Every tool runs on one core: core 6 where this process may run on it, else
# the last core of its affinity list (on a two-core machine, or under
# taskset, a core outside that list would add a core that the run does not
# have).
proc allowed_cores {} {
    set channel [open /proc/self/status]
    set status [read $channel]
    close $channel
    if {![regexp -line {^Cpus_allowed_list:\s*(\S+)$} $status -> list]} {
        fail "no Cpus_allowed_list in /proc/self/status"
    }
    set cores {}
    foreach range [split $list ,] {
        if {[regexp {^(\d+)-(\d+)$} $range -> first last]} {
            for {set c $first} {$c <= $last} {incr c} { lappend cores $c }
        } elseif {[string is digit -strict $range]} {
            lappend cores $range
        } else {
            fail "unreadable Cpus_allowed_list '$list'"
        }
    }
    return $cores
}
set cores [allowed_cores]
set core [expr {[lsearch -exact $cores 6] >= 0 ? 6 : [lindex $cores end]}]
set pin  [list taskset -c $core]

proc run {log args} {
    if {[catch {exec {*}$::pin {*}$args > $log 2>@1}]} {
        fail "[lindex $args 0] failed, see $log"
    }
}
