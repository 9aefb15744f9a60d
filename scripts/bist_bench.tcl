#!/usr/bin/env tclsh
# ==============================================================================
# bist_bench.tcl  March C- controller around the model, every listed case
# ==============================================================================
# Run by signoff (bench bist) from the project's root. Each case file in
# tests/cases/bist plants cells in the model at its defaults and gives the
# fail map that the controller must return. The clean case also runs at
# each corner's shipped parameter set and screen high phase. Prints
# failures and screen_failures, the wrong map entries over those runs.

set root [pwd]

proc fail {message} {
    puts stderr "bist_bench: $message"
    exit 1
}

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join $root build bist]
    file mkdir $work
}

set cases [lsort [glob -nocomplain [file join $root tests cases bist *.txt]]]
if {[llength $cases] == 0} { fail "no case files in tests/cases/bist" }
set clean [file join $root tests cases bist clean.txt]
if {![file readable $clean]} { fail "no clean case in tests/cases/bist" }

source [file join $root scripts screen_phase.tcl]

# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------
proc build {image options} {
    global root
    set log [file rootname $image]_compile.log
    if {[catch {exec iverilog -g2012 -s bist_tb {*}$options -o $image \
            [file join $root benches bist_tb.sv] [file join $root rtl lcm_bist.sv] \
            [file join $root model lugcellmargin.sv] > $log 2>@1} message]} {
        fail "iverilog: $message, see $log"
    }
}

proc wrong_entries {image case log} {
    if {[catch {exec vvp -n $image +case=$case > $log 2>@1} message]} {
        fail "[file tail $log]: vvp stopped ($message), see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^failures = (\d+)$} $text -> count]} {
        fail "[file tail $log]: no failures line, see $log"
    }
    return $count
}

# ------------------------------------------------------------------------------
# Cases at the model's defaults, 5 ns high
# ------------------------------------------------------------------------------
set image [file join $work bist.vvp]
build $image {}
set total 0
foreach path $cases {
    set name [file rootname [file tail $path]]
    set count [wrong_entries $image $path [file join $work $name.log]]
    puts "case $name: $count wrong map entries"
    incr total $count
}
puts "failures = $total"

# ------------------------------------------------------------------------------
# Clean case at each corner's shipped set and screen high phase
# ------------------------------------------------------------------------------
# The corners, their supply and temperature are the locked file's.
proc corners {} {
    global root
    set path [file join $root signoff lugcellmargin.limits.toml]
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    set found {}
    foreach block [lrange [split [regsub -all {\[\[corner\]\]} $text \x01] \x01] 1 end] {
        regsub {\n\[.*} $block {} block
        if {![regexp -line {^name\s*=\s*"([a-z_]+)"\s*$} $block -> name]
            || ![regexp -line {^vdd\s*=\s*([0-9.]+)\s*$} $block -> vdd]
            || ![regexp -line {^temp\s*=\s*(-?[0-9.]+)\s*$} $block -> temp]} {
            fail "a corner of $path has no name, vdd or temp"
        }
        lappend found $name $vdd $temp
    }
    if {[llength $found] == 0} { fail "no corner in $path" }
    return $found
}

set total 0
foreach {corner vdd temp} [corners] {
    set parameters [file join $root model corners $corner.svh]
    if {![file readable $parameters]} { fail "no shipped parameter set $parameters" }
    set high_ns [format %.4g [expr {[screen_phase $vdd $temp] * 1e9}]]
    set image [file join $work screen_$corner.vvp]
    build $image [list -DCORNER=\"$parameters\" -Pbist_tb.HIGH_NS=$high_ns -Pbist_tb.PERIOD_NS=10.0]
    set count [wrong_entries $image $clean [file join $work screen_$corner.log]]
    puts "clean case at $corner, $high_ns ns high: $count wrong map entries"
    incr total $count
}
puts "screen_failures = $total"
