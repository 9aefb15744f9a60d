#!/usr/bin/env tclsh
# ==============================================================================
# bist_bench.tcl  March C- controller around the model, every listed case
# ==============================================================================
# Run by signoff (bench bist) from the project's root. Each case file in
# tests/cases/bist plants cells in the model and gives the fail map that the
# controller must return. Prints failures, the wrong map entries over all
# cases.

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

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
set image [file join $work bist.vvp]
set log [file join $work compile.log]
if {[catch {exec iverilog -g2012 -s bist_tb -o $image \
        [file join $root benches bist_tb.sv] [file join $root rtl lcm_bist.sv] \
        [file join $root model lugcellmargin.sv] > $log 2>@1} message]} {
    fail "iverilog: $message, see $log"
}

# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------
set total 0
foreach path $cases {
    set name [file rootname [file tail $path]]
    set log [file join $work $name.log]
    if {[catch {exec vvp -n $image +case=$path > $log 2>@1} message]} {
        fail "$name: vvp stopped ($message), see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {![regexp -line {^failures = (\d+)$} $text -> count]} {
        fail "$name: no failures line, see $log"
    }
    puts "case $name: $count wrong map entries"
    incr total $count
}
puts "failures = $total"
