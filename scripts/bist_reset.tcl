#!/usr/bin/env tclsh
# ==============================================================================
# bist_reset.tcl  reset test of lcm_bist on RTL and netlist
# ==============================================================================

set name     bist_reset
set required {FLOW_HOME PDK_ROOT}
source [file join [file dirname [file normalize [info script]]] bist_common.tcl]

set bench    [file join $root benches bist_reset_tb.sv]
set rtl      [file join $root rtl lcm_bist.sv]
set cell_dir [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set cells    [list [file join $cell_dir sg13g2_stdcell.v] [file join $cell_dir sg13g2_udp.v]]

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------
run [file join $work synth.log] make -C $env(FLOW_HOME) DESIGN_CONFIG=$config \
    WORK_HOME=$work NUM_CORES=1 synth

set results [file join $work results ihp-sg13g2 bist base]
set netlist ""
foreach candidate {1_synth.v 1_2_yosys.v} {
    if {[file exists [file join $results $candidate]]} {
        set netlist [file join $results $candidate]
        break
    }
}
if {$netlist eq ""} { fail "no synthesised netlist in $results" }

# ------------------------------------------------------------------------------
# Reset test on each view
# ------------------------------------------------------------------------------
# The cell models' timing checks are not run, so their delayed signals are
# plain copies and the compile notes about specify paths are harmless.
foreach {view sources} [list rtl [list $rtl] netlist [list $netlist {*}$cells]] {
    set image [file join $work $view.vvp]
    run [file join $work ${view}_compile.log] iverilog -g2012 -s bist_reset_tb -o $image $bench {*}$sources

    set log [file join $work ${view}_sim.log]
    run $log vvp -n $image

    set text [read [set channel [open $log]]]
    close $channel
    if {![regexp -line {^checked_cycles = (\d+)$} $text -> cycles] || $cycles == 0} {
        fail "$view: no cycles checked, see $log"
    }
    if {![regexp -line {^unknown_outputs = (\d+)$} $text line]} {
        fail "$view: no unknown_outputs line, see $log"
    }
    puts $line
}
