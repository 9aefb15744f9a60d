# ==============================================================================
# checks.tcl  pass and fail counting shared by the tests
# ==============================================================================

set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {$condition} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name"
    }
}
