#!/usr/bin/env tclsh
# ==============================================================================
# qcheck.tcl  counts data-out bits read back right
# ==============================================================================
# Usage: qcheck.tcl FIGURE VDD TRACE EXPECT ?TRACE EXPECT ...?
# TRACE is an ngspice wrdata file (wr_singlescale, wr_vecnames) holding time and
# v(q0)..v(q15). EXPECT holds one line "TIME WORD" a read, WORD in hex. Each
# bit is taken at TIME and compared against VDD/2.

proc fail {text} {
    puts stderr "qcheck: $text"
    exit 1
}

proc read_trace {path} {
    if {![file readable $path]} { fail "no trace $path" }
    set handle [open $path]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    if {[llength $lines] < 3} { fail "$path holds no samples" }

    # columns by name
    set header [lindex $lines 0]
    set columns {}
    for {set bit 0} {$bit < 16} {incr bit} {
        set index [lsearch -exact $header "v(q$bit)"]
        if {$index < 0} { fail "$path has no column v(q$bit)" }
        lappend columns $index
    }
    if {[lindex $header 0] ne "time"} { fail "$path does not start with time" }

    set times {}
    set rows {}
    set last -1.0
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $header]} { fail "$path: short or long line: $line" }
        foreach word $line {
            if {![string is double -strict $word]} { fail "$path: not a number: $word" }
        }
        set time [lindex $line 0]
        if {$time < $last} { fail "$path: time runs backwards at $time" }
        set last $time
        lappend times $time
        set row {}
        foreach index $columns { lappend row [lindex $line $index] }
        lappend rows $row
    }
    return [list $times $rows]
}

# Linear interpolation of every bit at one time
proc sample {trace time} {
    lassign $trace times rows
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "sample time $time lies outside the trace"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set share [expr {$t1 > $t0 ? ($time - $t0) / ($t1 - $t0) : 0.0}]
    set values {}
    foreach v0 [lindex $rows $low] v1 [lindex $rows $high] {
        lappend values [expr {$v0 + $share * ($v1 - $v0)}]
    }
    return $values
}

proc read_expect {path} {
    if {![file readable $path]} { fail "no expectation file $path" }
    set handle [open $path]
    set reads {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[llength $line] != 2} { fail "$path: expected 'TIME WORD': $line" }
        lassign $line time word
        if {![string is double -strict $time]} { fail "$path: bad time $time" }
        if {![regexp {^[0-9a-fA-F]{1,4}$} $word]} { fail "$path: bad word $word" }
        lappend reads [list $time [scan $word %x]]
    }
    close $handle
    if {![llength $reads]} { fail "$path lists no read" }
    return $reads
}

# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------
if {[llength $argv] < 4 || [llength $argv] % 2} {
    fail "usage: qcheck.tcl FIGURE VDD TRACE EXPECT ?TRACE EXPECT ...?"
}
set argv [lassign $argv figure vdd]
if {![string is double -strict $vdd] || $vdd <= 0} { fail "bad supply $vdd" }
set threshold [expr {$vdd / 2.0}]

set good 0
foreach {tracefile expectfile} $argv {
    set trace [read_trace $tracefile]
    foreach item [read_expect $expectfile] {
        lassign $item time word
        set bit 0
        foreach level [sample $trace $time] {
            set read [expr {$level > $threshold}]
            if {$read == (($word >> $bit) & 1)} { incr good }
            incr bit
        }
    }
}
puts "$figure = $good"
