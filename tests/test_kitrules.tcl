#!/usr/bin/env tclsh
# ==============================================================================
# test_kitrules.tcl  known-answer tests of the kit rule script
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases kitrules]
set script [file join $root scripts kitrules.py]
source [file join $cases make_gds.tcl]

source [file join $root tests checks.tcl]

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

if {![info exists env(PYTHON_EXE)] || ![file executable $env(PYTHON_EXE)]} {
    puts "FAIL PYTHON_EXE is not set to an executable"
    exit 1
}
if {![info exists env(PDK_ROOT)]} {
    puts "FAIL PDK_ROOT is not set"
    exit 1
}
set python $env(PYTHON_EXE)

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] \
    kitrules_test_[pid]]
file mkdir $scratch

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------
# Returns {status output}, stderr folded into the output
proc run {args} {
    global python script
    set status [catch {exec $python $script {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            set status [lindex $code 2]
        } else {
            set status -1
        }
    }
    return [list $status $output]
}

proc layout {name {mirror 0}} {
    global cases scratch
    set gds [file join $scratch $name[expr {$mirror ? "_mirror" : ""}].gds]
    kitrules_gds::write [file join $cases $name.txt] $gds $mirror
    return $gds
}

proc figure {output name} {
    if {[regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return $value
    }
    return ""
}

# Violation lines of one rule as lists {x y value}
proc violations {output rule} {
    set found {}
    foreach line [split $output \n] {
        if {[regexp "^violation [string map {. \\.} $rule] .*at \\((\\S+), (\\S+)\\) um: (?:space )?(\\S+) um" \
                $line -> x y value]} {
            lappend found [list $x $y $value]
        }
    }
    return $found
}

# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
lassign [run [layout lub_clean]] status output
check "clean layout exits 0" [expr {$status == 0}]
check "clean layout lub_violations 0" [expr {[figure $output lub_violations] eq "0"}]
check "clean layout worst 19 um" [near [figure $output lub_worst_um] 19.0 0.002]
check "clean layout wide_space_violations 0" \
    [expr {[figure $output wide_space_violations] eq "0"}]

# The near end lies within 20 um, so a wholly-beyond test misses this strip
lassign [run [layout lub_far_end] top] status output
check "far end exits 1" [expr {$status == 1}]
check "far end lub_violations 1" [expr {[figure $output lub_violations] eq "1"}]
check "far end worst 25 um" [near [figure $output lub_worst_um] 25.0 0.002]
lassign [lindex [violations $output LU.b] 0] x y distance
check "far end place x 26" [near $x 26.0 0.002]
check "far end place y on the strip" [expr {[near $y 0.5 0.5]}]
check "far end part beyond 20 um from x 21" \
    [regexp {beyond 20 um \(21\.000, 0\.000\)-\(26\.000, 1\.000\)} $output]

# The worst point of the middle strip is no vertex of it
lassign [run [layout lub_between]] status output
check "between ties lub_violations 2" [expr {[figure $output lub_violations] eq "2"}]
check "between ties worst 29 um" [near [figure $output lub_worst_um] 29.0 0.002]
set middle [lsearch -inline -index 0 -real -exact [violations $output LU.b] 22.5]
check "between ties place x 22.5" [expr {[llength $middle] == 3}]
check "between ties 21.5 um" [near [lindex $middle 2] 21.5 0.002]

lassign [run [layout lub_uncontacted]] status output
check "uncontacted P+ is no tie" [expr {[figure $output lub_violations] eq "1"}]
check "uncontacted P+ worst 30 um" [near [figure $output lub_worst_um] 30.0 0.002]

lassign [run [layout lub_welltie]] status output
check "P+ in an n-well is no tie" [expr {[figure $output lub_violations] eq "1"}]
check "P+ in an n-well worst 34 um" [near [figure $output lub_worst_um] 34.0 0.002]

lassign [run [layout lub_nwell]] status output
check "N+ in an n-well exits 0" [expr {$status == 0}]
check "N+ in an n-well not counted" [near [figure $output lub_worst_um] 10.0 0.002]

foreach mirror {0 1} {
    lassign [run [layout lub_two $mirror]] status output
    check "two strips mirror $mirror lub_violations 2" \
        [expr {[figure $output lub_violations] eq "2"}]
    check "two strips mirror $mirror worst 29 um" \
        [near [figure $output lub_worst_um] 29.0 0.002]
    set distances [lsort -real [lmap violation [violations $output LU.b] {lindex $violation 2}]]
    check "two strips mirror $mirror distances 25 and 29 um" \
        [expr {[llength $distances] == 2 && [near [lindex $distances 0] 25.0 0.002] \
            && [near [lindex $distances 1] 29.0 0.002]}]
}

lassign [run [layout lub_notie]] status output
check "no tie exits 1" [expr {$status == 1}]
check "no tie lub_violations 1" [expr {[figure $output lub_violations] eq "1"}]
check "no tie worst inf" [expr {[figure $output lub_worst_um] eq "inf"}]

# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------
lassign [run [layout wide_m1]] status output
check "Metal1 wide exits 1" [expr {$status == 1}]
check "Metal1 wide one violation" [expr {[figure $output wide_space_violations] eq "1"}]
lassign [lindex [violations $output M1.e] 0] x y space
check "Metal1 wide place" [expr {[near $x 0.6 0.002] && [near $y 2.0 0.002]}]
check "Metal1 wide space 0.20" [near $space 0.20 0.0005]
check "Metal1 wide no N+ measured as zero" [expr {[figure $output lub_worst_um] eq "0.000"}]

lassign [run [layout wide_m2_m5]] status output
check "Metal2 and Metal5 two violations" \
    [expr {[figure $output wide_space_violations] eq "2"}]
lassign [lindex [violations $output M2.e] 0] x y space
check "Metal2 wide place" [expr {[near $x 0.61 0.002] && [near $y 2.0 0.002]}]
check "Metal2 wide space 0.22" [near $space 0.22 0.0005]
check "Metal2 wide layer" [regexp {violation M2\.e Metal2 } $output]
lassign [lindex [violations $output M5.e] 0] x y space
check "Metal5 wide place" [expr {[near $x 10.615 0.002] && [near $y 2.0 0.002]}]
check "Metal5 wide space 0.23" [near $space 0.23 0.0005]

lassign [run [layout wide_10um]] status output
check "10 um lines two violations" [expr {[figure $output wide_space_violations] eq "2"}]
lassign [lindex [violations $output M3.f] 0] x y space
check "Metal3 10 um place" [expr {[near $x 12.25 0.002] && [near $y 7.0 0.002]}]
check "Metal3 10 um space 0.5" [near $space 0.5 0.0005]
lassign [lindex [violations $output M1.f] 0] x y space
check "Metal1 10 um place" [expr {[near $x 42.25 0.002] && [near $y 7.0 0.002]}]
check "10 um lines no .e rule" [expr {![regexp {violation M[0-9]\.e} $output]}]

lassign [run [layout wide_tm2]] status output
check "TopMetal2 one violation" [expr {[figure $output wide_space_violations] eq "1"}]
lassign [lindex [violations $output TM2.bR] 0] x y space
check "TopMetal2 place" [expr {[near $x 8.0 0.002] && [near $y 30.0 0.002]}]
check "TopMetal2 space 4" [near $space 4.0 0.0005]
check "TopMetal2 layer" [regexp {violation TM2\.bR TopMetal2 } $output]

# Narrow lines, short runs and legal spaces on every rule
lassign [run [layout wide_pass]] status output
check "narrow or short runs exit 0" [expr {$status == 0}]
check "narrow or short runs pass" [expr {[figure $output wide_space_violations] eq "0"}]

# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------
lassign [run [file join $scratch nonexistent.gds]] status output
check "missing file exits 2" [expr {$status == 2}]
check "missing file prints no figure" [expr {[figure $output lub_violations] eq ""}]

lassign [run [file join $cases garbled_stream.txt]] status output
check "garbled file exits 2" [expr {$status == 2}]

set whole [layout wide_m1]
set channel [open $whole rb]
set bytes [read $channel]
close $channel
set cut [file join $scratch truncated.gds]
set channel [open $cut wb]
puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
close $channel
lassign [run $cut] status output
check "truncated stream exits 2" [expr {$status == 2}]

# Cut at a record boundary, ENDSTR and ENDLIB missing
set channel [open $cut wb]
puts -nonewline $channel [string range $bytes 0 end-8]
close $channel
lassign [run $cut] status output
check "stream without its end records exits 2" [expr {$status == 2}]

set twotops [layout twotops]
lassign [run $twotops] status output
check "two top cells unnamed exits 2" [expr {$status == 2}]
lassign [run $twotops top_b] status output
check "two top cells named exits 0" [expr {$status == 0}]
lassign [run $twotops nocell] status output
check "unknown top cell exits 2" [expr {$status == 2}]

lassign [run [layout boundary_only]] status output
check "no shape on a checked layer exits 2" [expr {$status == 2}]

lassign [run] status output
check "no arguments exits 2" [expr {$status == 2}]

# Layer table of a kit that is not installed
set saved $env(PDK_ROOT)
set env(PDK_ROOT) [file join $scratch nokit]
lassign [run [layout lub_clean]] status output
check "missing kit layer table exits 2" [expr {$status == 2}]

# Layer table without pSD
set table [file join $scratch nokit ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
file mkdir [file dirname $table]
set channel [open $table w]
puts $channel "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<layer-properties>"
foreach {name source} {Activ.drawing 1/0 NWell.drawing 31/0 Cont.drawing 6/0} {
    puts $channel "<properties><name>$name</name><source>$source</source></properties>"
}
puts $channel "</layer-properties>"
close $channel
lassign [run [layout lub_clean]] status output
check "layer table without pSD exits 2" [expr {$status == 2}]
set env(PDK_ROOT) $saved

file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
