#!/usr/bin/env tclsh
# ==============================================================================
# test_write_post.tcl  known answers for the write margin
# ==============================================================================

set root    [file dirname [file dirname [file normalize [info script]]]]
set tool    [file join $root benches write_post.tcl]
source [file join $root tests cases write make_writes.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] write_post_test_[pid]]
file mkdir $scratch
set passed 0
set failed 0

proc run {args} {
    global tool
    set status [catch {exec tclsh $tool {*}$args 2>@1} output]
    set margin ""
    set held ""
    regexp {write_margin_mv = (\S+)} $output -> margin
    regexp {write_held = (\S+)} $output -> held
    return [list $status $margin $held]
}

proc check {name condition} {
    global passed failed
    if {$condition} { incr passed } else { incr failed ; puts "FAIL $name" }
}

# the flip lies between two 1 ns points 2 mV apart, so 1 mV bounds it
foreach {name flip expected} {flip_230 0.230 230.0 flip_460 0.460 460.0} {
    set file [file join $scratch $name.dat]
    write_ramp $file $flip 0
    lassign [run $file] status margin held
    check "$name reads $expected mV" [expr {$status == 0 && abs($margin - $expected) <= 1.0}]
    check "$name holds" [expr {$held eq "1"}]
}

set file [file join $scratch early.dat]
write_ramp $file 0.230 1
lassign [run $file] status margin held
check "a cell that flips before the ramp has no margin" [expr {$status == 0 && $margin == 0 && $held eq "0"}]

set file [file join $scratch never.dat]
write_ramp $file "" 0
lassign [run $file] status margin held
check "a cell that never flips has no margin" [expr {$status == 0 && $margin == 0}]

set file [file join $scratch garbled.dat]
write_ramp $file 0.230 0
set handle [open $file a]
puts $handle " 5.0e-07 0.1 oops"
close $handle
lassign [run $file] status
check "a garbled file fails" [expr {$status != 0}]

lassign [run [file join $scratch missing.dat]] status
check "a missing file fails" [expr {$status != 0}]

file delete -force $scratch
puts "test_write_post: $passed passed, $failed failed"
exit [expr {$failed > 0}]
