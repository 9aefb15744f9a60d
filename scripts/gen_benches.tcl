#!/usr/bin/env tclsh
# ==============================================================================
# gen_benches.tcl  types out the whole-macro testbenches
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]

# ------------------------------------------------------------------------------
# Cycle timing
# ------------------------------------------------------------------------------
# CLK rises at first_edge + n * period. Inputs for the next cycle change at
# change_after past the rising edge, just past the macro's hold time, as a
# chip's own registers would drive them.
set period       10e-9
set first_edge   2e-9
set change_after 0.5e-9
set edge         80e-12
set sample_after 4.5e-9
set bits         16

proc option {dictionary key default} {
    return [expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : $default}]
}

proc ff {length} { return [format "%.2ff" [expr {$length * 0.2}]] }

proc ns {seconds} { return [format "%.6gn" [expr {$seconds * 1e9}]] }

proc rise_time {n} {
    global period first_edge
    return [expr {$first_edge + $n * $period}]
}

# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
# A cycle is a dict with ce we addr data tm mc mpol. Returns the PWL list of one
# pin, given a script that maps a cycle to 0 or 1.
proc pin_pwl {cycles value_of} {
    global change_after edge
    set points [list 0 [expr {[apply $value_of [lindex $cycles 0]] ? "{vdd}" : 0}]]
    set previous [apply $value_of [lindex $cycles 0]]
    for {set n 1} {$n < [llength $cycles]} {incr n} {
        set value [apply $value_of [lindex $cycles $n]]
        if {$value == $previous} { continue }
        set start [expr {[rise_time [expr {$n - 1}]] + $change_after}]
        lappend points [ns $start] [expr {$previous ? "{vdd}" : 0}]
        lappend points [ns [expr {$start + $edge}]] [expr {$value ? "{vdd}" : 0}]
        set previous $value
    }
    return $points
}

# CLK as a PWL, so that cycles can be left without an edge (run 0)
proc clock_pwl {cycles} {
    global period edge
    set points {0 0}
    set n 0
    foreach cycle $cycles {
        set level [expr {[option $cycle clock 1] ? "{vdd*clock_on}" : 0}]
        if {[option $cycle stop 0]} { set level "{vdd*(1-stopped)}" }
        set rise [rise_time $n]
        lappend points [ns $rise] 0 [ns [expr {$rise + $edge}]] $level
        lappend points [ns [expr {$rise + $period / 2}]] $level [ns [expr {$rise + $period / 2 + $edge}]] 0
        incr n
    }
    return $points
}

proc source_line {name node points} {
    set text "v$name ${node}_src 0 pwl("
    set line $text
    set out ""
    foreach {time value} $points {
        set item "$time $value "
        if {[string length $line] + [string length $item] > 100} {
            append out "$line\n"
            set line "+ "
        }
        append line $item
    }
    append out "[string trimright $line])\n"
    return $out
}

proc cycle {args} {
    return [dict merge {ce 0 we 0 addr 0 data 0 tm 0 mc 0 mpol 0} $args]
}

proc checker {word inverse} {
    set pattern [expr {$word % 2 ? 0xAAAA : 0x5555}]
    return [expr {$inverse ? $pattern ^ 0xFFFF : $pattern}]
}

# ------------------------------------------------------------------------------
# Common bench text
# ------------------------------------------------------------------------------
proc dut_text {cycles {fixed {}}} {
    global bits
    set text "\n* supplies: the macro's own, and the bench's rail for pins and bias\n"
    append text "vdd  vdd  0 {vdd}\n"
    append text "vpre vpre 0 {vpre}\n"
    append text "vdrv vdrv 0 {vdd}\n"
    append text "vbr  vbr  0 {vdd}\n"

    append text "\n* IBIAS from the bench rail through a PMOS mirror, 1:1\n"
    append text "iref mref 0 {ibias}\n"
    append text "xmref mref mref vbr vbr sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
    append text "xmout ibias mref vbr vbr sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"

    append text "\n* clock through a kit buffer with real edges\n"
    append text [source_line clk clk [clock_pwl $cycles]]
    append text "xclkbuf clk clk_src vdrv 0 sg13g2_buf_4\n"

    append text "\n* pins through 1k from the bench's drivers\n"
    set pins {
        ce   {{c} {dict get $c ce}}
        we   {{c} {dict get $c we}}
        tm   {{c} {dict get $c tm}}
        mpol {{c} {dict get $c mpol}}
        mc0  {{c} {expr {[dict get $c mc] & 1}}}
        mc1  {{c} {expr {[dict get $c mc] >> 1 & 1}}}
    }
    for {set a 0} {$a < 4} {incr a} {
        lappend pins a$a [list {c} "expr {\[dict get \$c addr\] >> $a & 1}"]
    }
    for {set b 0} {$b < $bits} {incr b} {
        lappend pins d$b [list {c} "expr {\[dict get \$c data\] >> $b & 1}"]
    }
    foreach {pin script} $pins {
        if {[dict exists $fixed $pin]} {
            append text "v$pin ${pin}_src 0 [dict get $fixed $pin]\n"
        } else {
            append text [source_line $pin $pin [pin_pwl $cycles $script]]
        }
        append text "r$pin ${pin}_src $pin 1k\n"
    }

    append text "\n* macro\n"
    set data {}
    set outs {}
    for {set b 0} {$b < $bits} {incr b} { lappend data d$b ; lappend outs q$b }
    append text "xdut vdd 0 vpre ibias clk ce we a0 a1 a2 a3 [join $data] pd tm mc0 mc1 mpol [join $outs] lugcellmargin\n"

    append text "\n* each Q loaded by a kit buffer and 10 fF\n"
    for {set b 0} {$b < $bits} {incr b} {
        append text "xqload$b qload$b q$b vdrv 0 sg13g2_buf_1\n"
        append text "cq$b q$b 0 10f\n"
        append text "cqo$b qload$b 0 2f\n"
    }
    return $text
}

proc q_vectors {} {
    global bits
    set names {}
    for {set b 0} {$b < $bits} {incr b} { lappend names v(q$b) }
    return [join $names]
}

# Returns the expectation lines for the reads among cycles
proc expectations {cycles {first 0} {last end}} {
    global period sample_after
    set lines {}
    set n 0
    set store [dict create]
    foreach c $cycles {
        if {[dict get $c ce] && [dict get $c we]} {
            dict set store [dict get $c addr] [dict get $c data]
        } elseif {[dict get $c ce] && [dict exists $c expect]} {
            set time [expr {[rise_time $n] + $period / 2 + $sample_after}]
            lappend lines [format "%.4e %04X" $time [dict get $c expect]]
        }
        incr n
    }
    return $lines
}

source [file join $root scripts macro_loads.tcl]

proc write_file {name text} {
    global root
    set handle [open [file join $root benches $name] w]
    puts -nonewline $handle $text
    close $handle
}

proc header {name title} {
    set rule "* [string repeat = 78]"
    return "$title\n$rule\n* $name  [lindex [split $title :] 1]\n$rule\n* Generated by scripts/gen_benches.tcl; edit the generator, not this file.\n"
}

# The whole macro is about 4400 PSP devices and 15000 unknowns. These decks
# take the KLU sparse solver, which halves the run time against the default
# one. rw and pd keep the configuration's reltol of 1e-4, which no run of
# the project has stopped at, and supply, at tt alone, runs looser (below).
# Looser settings stopped some corner with 'timestep too small' (design
# notes, section 12). A deck's own options follow the configuration's. The
# output step is 0.5 ns.
#
# The operating point of these decks and of access never converges by plain
# Newton iteration from its start: every run of the CI logs 'Starting dynamic
# gmin stepping'. noopiter goes to gmin stepping at once, which gives the same
# operating point 100 iterations sooner (6 of rw's 77 s at tt, hand run).
proc common_params {{options {}} {first_newton noopiter}} {
    set text "\n.include ../macro/lugcellmargin.spice\n"
    append text ".param vdd=1.2 vpre=0.8 ibias=10u clock_on=1 stopped=0 upper=0\n"
    append text [string trimright [regsub -all { +} ".options klu $first_newton $options" " "]]\n
    return $text
}

# Cells start resolved to a pattern. Without it the operating point leaves
# every cell at its metastable point, and 256 cells resolving at once when
# the array ground switches on stall the transient. Only the node of every
# cell that holds a 1 is pinned, so the operating point resolves every cell
# and still lets its low node and VSA settle freely: rw's operating point
# took 87 s at tt and 111 s at ss_cold this way, against 140 and 202 s with
# both nodes pinned. Nodesets on both nodes were lost to gmin stepping and
# left the array at its metastable point.
proc cell_ic_high {inverse} {
    set text ""
    for {set b 0} {$b < 16} {incr b} {
        set line ".ic"
        for {set w 0} {$w < 16} {incr w} {
            set one [expr {[checker $w $inverse] >> $b & 1}]
            append line " v(xdut.xs$b.xcell$w.[expr {$one ? "q" : "qb"}])={vdd}"
        }
        append text "$line\n"
    }
    return $text
}

# Saves and checks the cells of word 0, enough to show that the operating
# point resolved the array
proc cell_saves {inverse} {
    set nodes {}
    for {set b 0} {$b < 16} {incr b} { lappend nodes v(xdut.xs$b.xcell0.q) v(xdut.xs$b.xcell0.qb) }
    return "save [join $nodes]\n"
}

proc cell_check {inverse} {
    set text "let wrong = 0\n"
    for {set b 0} {$b < 16} {incr b} {
        set one [expr {[checker 0 $inverse] >> $b & 1}]
        set high [expr {$one ? "q" : "qb"}]
        set low [expr {$one ? "qb" : "q"}]
        append text "let wrong = wrong + ((v(xdut.xs$b.xcell0.$high)\[0\] - v(xdut.xs$b.xcell0.$low)\[0\]) lt half)\n"
    }
    append text "if wrong > 0\n  echo \"Error: pd: \$&wrong cells of word 0 not at their stored value at the operating point\"\n  quit 1\nend\n"
    return $text
}

# The power-down flip-flop's master and slave in the run state, as after a
# power-on PD pulse
proc run_state_ic {} {
    return ".ic v(xdut.pds)=0 v(xdut.pdsn)={vdd} v(xdut.xctrl.mst)=0 v(xdut.xctrl.mstb)={vdd} v(xdut.xctrl.pst)=0 v(xdut.xctrl.pstb)={vdd}\n"
}

proc save_and_write {file stop} {
    return "tran 0.5n [ns $stop]\nwrdata $file [q_vectors]\n"
}

# ------------------------------------------------------------------------------
# rw: checkerboard and its inverse, written and read at 100 MHz
# ------------------------------------------------------------------------------
# The macro starts running, as after a power-on PD pulse: the operating point
# holds the power-down flip-flop in its run state, so the bias lines are
# settled from the start and one idle cycle leads the writes. Wake from
# power-down is the pd bench's.
set idle 1
set cycles {}
for {set n 0} {$n < $idle} {incr n} { lappend cycles [cycle] }
foreach inverse {0 1} {
    for {set w 0} {$w < 16} {incr w} { lappend cycles [cycle ce 1 we 1 addr $w data [checker $w $inverse]] }
    for {set w 0} {$w < 16} {incr w} {
        lappend cycles [cycle ce 1 we 0 addr $w data [expr {[checker $w $inverse] ^ 0xFFFF}] expect [checker $w $inverse]]
    }
}
lappend cycles [cycle]
set stop [expr {[rise_time [llength $cycles]] + 1e-9}]

# trtol = 40 loosens only the step control, not the Newton tolerance: at
# reltol = 1e-4 it read all 512 bits at the five corners in hand runs, in
# 1138 s at tt against 1323 s at reltol = 3e-4, which stopped at ss_cold
# (design notes, section 12)
set text [header rw.sp "* rw: checkerboard written and read at 100 MHz"]
append text [common_params trtol=40]
append text [dut_text $cycles]
append text "\n* running from the start, array holding the inverse pattern\n"
append text "vpd pd_src 0 0\nrpd pd_src pd 1k\n"
append text [run_state_ic]
append text [cell_ic_high 1]
append text "\n.control\n"
append text "set wr_singlescale\nset wr_vecnames\n"
append text "save [q_vectors]\n"
append text [save_and_write rw_q.txt $stop]
append text ".endc\n.end\n"
write_file rw.sp $text
write_file rw.expect "# time word, one line a read; generated by scripts/gen_benches.tcl\n[join [expectations $cycles] \n]\n"

# ------------------------------------------------------------------------------
# supply: alternating writes and reads at 100 MHz, current over whole cycles
# ------------------------------------------------------------------------------
# Starts running, as rw does, with rw's one idle cycle; four cycles settle
# the bitlines and VDDP before the eight that are measured.
set warm 4
set measured 8
set cycles {}
for {set n 0} {$n < $idle} {incr n} { lappend cycles [cycle] }
for {set n 0} {$n < $warm + $measured} {incr n} {
    set word [expr {$n % 16}]
    if {$n % 2} {
        lappend cycles [cycle ce 1 we 0 addr [expr {($word + 15) % 16}] data 0]
    } else {
        lappend cycles [cycle ce 1 we 1 addr $word data [checker [expr {$n / 2}] 0]]
    }
}
lappend cycles [cycle]
set from [rise_time [expr {$idle + $warm}]]
set to [rise_time [expr {$idle + $warm + $measured}]]

# supply runs at tt alone and integrates current over whole cycles, where
# trapezoidal integration at reltol = 3e-4 and trtol = 20 read idd_ma within
# 0.35 % of gear at 1e-4 in half the time (design notes, tolerance trials).
set text [header supply.sp "* supply: alternating writes and reads at 100 MHz"]
append text [common_params "method=trap reltol=3e-4 trtol=20"]
append text [dut_text $cycles]
append text "\n* running from the start, as rw, array holding a pattern\n"
append text "vpd pd_src 0 0\nrpd pd_src pd 1k\n"
append text [run_state_ic]
append text [cell_ic_high 0]
append text "\n.control\n"
append text "save i(vdd) i(vpre)\n"
append text "tran 0.5n [ns [expr {$to + 1e-9}]]\n"
append text "meas tran ivdd avg i(vdd) from=[ns $from] to=[ns $to]\n"
append text "meas tran ivpre avg i(vpre) from=[ns $from] to=[ns $to]\n"
append text "let idd_vdd_ma = -ivdd * 1e3\n"
append text "let idd_vpre_ma = -ivpre * 1e3\n"
append text "let idd_ma = idd_vdd_ma + idd_vpre_ma\n"
append text "print idd_vdd_ma idd_vpre_ma idd_ma\n"
append text ".endc\n.end\n"
write_file supply.sp $text

# ------------------------------------------------------------------------------
# pd: a held pattern through two power-downs in one transient
# ------------------------------------------------------------------------------
# The run starts at the operating point of the power-down state, in which
# VSA settles where the footer carries the array's leakage and the floating
# bitlines sit where their leakage balances, 0.10 to 0.37 V over the
# corners. Pinning the bitlines at VSS instead drew the cells' low nodes
# into them through the access devices and left VSA 0.10 V low at ff_hot.
# Leakage is taken over the first quiet stretch with CLK low. PD then falls
# late in a low phase and words 8 to 15 are read from the first access that
# t_wake allows. CLK stops low and PD enters at once, CLK restarts and PD
# falls in a high phase, words 0 to 7 are read, and PD rises in a high phase
# to enter with the clock running.
set wake_1      1
set reads_1     4
set stop_1      12
set wake_2      13
set reads_2     16
set entry_run   24
set pd_cycles   25
set wake_early  0.7e-9
set wake_late   2.5e-9
set band_skip   2

proc pd_read {w} {
    return [cycle ce 1 addr $w data [expr {[checker $w 0] ^ 0xFFFF}] expect [checker $w 0]]
}

set cycles {}
for {set n 0} {$n < $pd_cycles} {incr n} {
    set c [cycle]
    if {$n >= $reads_1 && $n < $reads_1 + 8} { set c [pd_read [expr {8 + $n - $reads_1}]] }
    if {$n >= $reads_2 && $n < $reads_2 + 8} { set c [pd_read [expr {$n - $reads_2}]] }
    if {$n < $wake_1 || ($n >= $stop_1 && $n < $wake_2)} { dict set c clock 0 }
    lappend cycles $c
}
set stop [rise_time $pd_cycles]

# PD edges
set pd_fall_1 [expr {[rise_time $wake_1] - $wake_early}]
set pd_rise_1 [expr {[rise_time $stop_1] + $change_after}]
set pd_fall_2 [expr {[rise_time $wake_2] + $wake_late}]
set pd_rise_2 [expr {[rise_time $entry_run] + $change_after}]
set points [list 0 "{vdd}"]
foreach {time from to} [list $pd_fall_1 "{vdd}" 0 $pd_rise_1 0 "{vdd}" \
                             $pd_fall_2 "{vdd}" 0 $pd_rise_2 0 "{vdd}"] {
    lappend points [ns $time] $from [ns [expr {$time + $edge}]] $to
}

# Windows: leakage before the first wake, the bias band over the reads of
# each block less its first two, and each wake up to the end of its block
set leak_from 1e-9
set leak_to   [expr {$pd_fall_1 - 0.3e-9}]
set band_1    [list [rise_time [expr {$reads_1 + $band_skip}]] [expr {[rise_time $stop_1] - 1e-9}]]
set band_2    [list [rise_time [expr {$reads_2 + $band_skip}]] [expr {[rise_time $entry_run] - 1e-9}]]
set edge_1    [expr {[rise_time $wake_1] + $period / 2 - 1e-9}]
set edge_2    [expr {[rise_time $wake_2] + $period / 2 - 1e-9}]
set judge_1   [lindex $band_1 1]
set judge_2   [lindex $band_2 1]

# pd keeps the configuration's reltol of 1e-4 (at 3e-4 the ss_cold run
# stopped with 'timestep too small', design notes, design failures) and, as
# rw, loosens only the step control to trtol = 40.
set text [header pd.sp "* pd: held pattern through power-down and wake"]
append text [common_params trtol=40]
append text [dut_text $cycles]
append text "\n* PD high from the start\n"
append text [source_line pd pd $points]
append text "rpd pd_src pd 1k\n"
append text "\n* held pattern; the bitlines float to their level after a long power-down\n"
append text [cell_ic_high 0]

append text "\n.control\n"
append text "set wr_singlescale\nset wr_vecnames\n"
append text "save [q_vectors] v(vdd) i(vdd) i(vpre) v(clk) v(pd) v(xdut.pds) v(xdut.capclk) v(xdut.vbn) v(xdut.preb) v(xdut.vsa)\n"
append text "save v(xdut.xs0.bl) v(xdut.xs0.blb)\n"
append text [cell_saves 0]
append text [save_and_write pd_q.txt $stop]
append text "let vs = v(vdd)\[0\]\nlet half = vs / 2\n"

append text "\n* word 0 at its stored value at the operating point\n"
append text [cell_check 0]

append text "\n* leakage and levels at the end of the first power-down\n"
append text "meas tran ileak avg i(vdd) from=[ns $leak_from] to=[ns $leak_to]\n"
append text "meas tran ivpre avg i(vpre) from=[ns $leak_from] to=[ns $leak_to]\n"
append text "meas tran preb_pd_v find v(xdut.preb) at=[ns $leak_to]\n"
append text "meas tran vsa_wake_v find v(xdut.vsa) at=[ns $leak_to]\n"
append text "let vsa_entry_v = v(xdut.vsa)\[0\]\n"
append text "let bl_entry_v = max(v(xdut.xs0.bl)\[0\], v(xdut.xs0.blb)\[0\])\n"
append text "let leak_ua = -ileak * 1e6\nlet vpre_leak_ua = -ivpre * 1e6\n"
append text "let vsa_drift_mv = (vsa_wake_v - vsa_entry_v) * 1e3\n"

append text "\n* bias band over the reads\n"
foreach k {1 2} window [list $band_1 $band_2] {
    lassign $window from to
    append text "meas tran band_lo_$k min v(xdut.vbn) from=[ns $from] to=[ns $to]\n"
    append text "meas tran band_hi_$k max v(xdut.vbn) from=[ns $from] to=[ns $to]\n"
}
append text "let vbn_lo_v = min(band_lo_1, band_lo_2)\nlet vbn_hi_v = max(band_hi_1, band_hi_2)\n"
append text "let vbn_band_mv = (vbn_hi_v - vbn_lo_v) * 1e3\n"

append text "\n* wake: from the releasing edge to the last point with VBN outside the\n"
append text "* band, up to the end of the reads that follow. meas keeps seven digits,\n"
append text "* so the band's own extreme can lie a few tens of nV outside it: the band is\n"
append text "* widened by 1 uV, far below its 16 to 25 mV\n"
append text "let outside = (v(xdut.vbn) lt vbn_lo_v - 1u) | (v(xdut.vbn) gt vbn_hi_v + 1u)\n"
foreach k {1 2} edge_time [list $edge_1 $edge_2] judge [list $judge_1 $judge_2] {
    append text "meas tran release_$k when v(clk)=\$&half fall=1 from=[ns $edge_time]\n"
    append text "let window = (time ge release_$k) & (time le [format %.6g $judge])\n"
    append text "let wake_$k = (vecmax(outside * window * time) - release_$k) * 1e9\n"
}
append text "let wake_ns = max(wake_1, wake_2)\n"

append text "\n* entries: at once with CLK stopped, after the access with it running\n"
append text "meas tran pd_up_1 when v(pd)=\$&half rise=1 from=[ns [expr {$pd_rise_1 - 1e-9}]]\n"
append text "meas tran pds_up_1 when v(xdut.pds)=\$&half rise=1 from=[ns [expr {$pd_rise_1 - 1e-9}]]\n"
append text "meas tran clk_down_2 when v(clk)=\$&half fall=1 from=[ns $pd_rise_2]\n"
append text "meas tran pds_up_2 when v(xdut.pds)=\$&half rise=1 from=[ns [expr {$pd_rise_2 - 1e-9}]]\n"
append text "let entry_stopped_ns = (pds_up_1 - pd_up_1) * 1e9\n"
append text "let entry_running_ns = (pds_up_2 - clk_down_2) * 1e9\n"

append text "\n* Q from the release (PDS falling) to the capture of the first read, every\n"
append text "* bit. A failed meas keeps its old value, so each one starts from a value\n"
append text "* that fails, and a window that is missing or runs backwards reads as VDD.\n"
append text "let q_wake_v = 0\n"
set bit_list {}
for {set b 0} {$b < $bits} {incr b} { lappend bit_list $b }
foreach k {1 2} pd_fall [list $pd_fall_1 $pd_fall_2] reads [list $reads_1 $reads_2] {
    append text "let pds_down_$k = 0\nlet capture_$k = 0\n"
    append text "meas tran pds_down_$k when v(xdut.pds)=\$&half fall=1 from=[ns $pd_fall]\n"
    append text "meas tran capture_$k when v(xdut.capclk)=\$&half rise=1 from=[ns [rise_time $reads]]\n"
    append text "if (pds_down_$k gt [format %.6g $pd_fall]) & (capture_$k gt pds_down_$k)\n"
    append text "  foreach b $bit_list\n"
    append text "    let q_max = vs\n"
    append text "    meas tran q_max max v(q\$b) from=\$&pds_down_$k to=\$&capture_$k\n"
    append text "    let q_wake_v = max(q_wake_v, q_max)\n"
    append text "  end\nelse\n  let q_wake_v = vs\nend\n"
}

append text "\n"
foreach figure {leak_ua vpre_leak_ua preb_pd_v vsa_entry_v vsa_wake_v vsa_drift_mv bl_entry_v vbn_lo_v vbn_hi_v
                vbn_band_mv wake_1 wake_2 wake_ns entry_stopped_ns entry_running_ns q_wake_v} {
    append text "echo \"$figure = \$&$figure\"\n"
}
append text ".endc\n.end\n"
write_file pd.sp $text

# The first block follows the wake late in a low phase, the second the
# power-down entered with CLK stopped.
set first {}
set second {}
foreach line [expectations $cycles] {
    if {[lindex $line 0] < [rise_time $stop_1]} { lappend first $line } else { lappend second $line }
}
write_file pd_high.expect "# time word, one line a read; generated by scripts/gen_benches.tcl\n[join $first \n]\n"
write_file pd_low.expect "# time word, one line a read; generated by scripts/gen_benches.tcl\n[join $second \n]\n"

# ------------------------------------------------------------------------------
# Loads of the columns beside the one under test
# ------------------------------------------------------------------------------
# One copy of a column's precharge, write driver, comparator and io stands
# for `copies` columns on every control line (and on the extra lines given),
# its bitlines at VPRE.
proc load_columns {extra copies} {
    global skew
    set text [replica_taps [list preb wen bal balb vbn vcl vch vbs vtr pdsn {*}$skew vddp lopen se capclk pds {*}$extra vpre] $copies]
    set rskew {}
    foreach net $skew { lappend rskew r_$net }
    append text "xpre1 r_vpre r_vpre r_preb r_vpre lcm_precharge\n"
    append text "xwd1 r_vpre r_vpre r_wen dl1 dlb1 0 lcm_wdrv\n"
    append text "xcmp1 r_vpre r_vpre cout1 r_bal r_balb r_vbn r_vcl r_vch r_vbs r_vtr r_pdsn [join $rskew] r_vddp 0 lcm_comp\n"
    append text "xio1 0 r_lopen dl1 dlb1 cout1 r_se r_capclk r_pds q1 r_vddp 0 lcm_io\n"
    append text "cq1 q1 0 10f\n"
    return $text
}

# The macro's wire across its 16 slices on every wordline and column line
proc macro_wires {} {
    global wls skew
    set text "\n* the macro's wire on every line across the slices\n"
    foreach net [list {*}$wls preb wen bal balb vbn vcl vch vbs vtr pdsn {*}$skew] {
        append text [format "cw_%-5s %-5s 0 %s ; the macro's wire across its 16 slices\n" $net $net [macro_line_load $net]]
    }
    append text [format "cw_%-5s %-5s 0 %s ; the macro's VSA grid, as in every bench\n" vsa vsa [macro_vsa_load]]
    return $text
}

# ------------------------------------------------------------------------------
# access: one column with the rest of the array as loads
# ------------------------------------------------------------------------------
# Column 0 is whole. The other 15 columns are present as their precharge,
# comparator and io, with the bitlines held at VPRE, so every control line
# carries its real gate load. The two wordlines that are read carry 15 more
# bitcells each. The 15 columns are identical at a corner, so one copy
# stands for them, with its current on every shared line drawn 15 times. Word 4 holds a 1 and word 3 a 0 in column 0, set by .ic.
set skew "e1a e1b e1c e2a e2b e2c"
set wls {}
for {set w 0} {$w < 16} {incr w} { lappend wls wl$w }

set text "* access: shortest high phase that reads, plus falling edge to Q\n"
append text "* [string repeat = 78]\n* access.sp  one column, one row path, one flip-flop\n* [string repeat = 78]\n"
append text "* Generated by scripts/gen_benches.tcl; edit the generator, not this file.\n"
append text "\n.include ../macro/lcm_colslice.spice\n"
# access keeps the configuration's 1e-4, as pd does, and goes to gmin
# stepping at once, as the whole-macro decks do
append text ".param vdd=1.2 vpre=0.8 ibias=10u th=5n\n.options klu noopiter\n"
append text "\n* supplies\nvdd  vdd  0 {vdd}\nvpre vpre 0 {vpre}\nvdrv vdrv 0 {vdd}\nvbr  vbr  0 {vdd}\n"
append text "\n* IBIAS from the bench rail through a PMOS mirror, 1:1\n"
append text "iref mref 0 {ibias}\n"
append text "xmref mref mref vbr vbr sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
append text "xmout ibias mref vbr vbr sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
append text "\n* clock: warm-up read with 5 ns high, then two reads with th high\n"
append text "vclk clk_src 0 pwl(0 0 2n 0 2.08n {vdd} 7n {vdd} 7.08n 0 12n 0 12.08n {vdd} {12n+th} {vdd}\n"
append text "+ {12.08n+th} 0 {17n+th} 0 {17.08n+th} {vdd} {17n+2*th} {vdd} {17.08n+2*th} 0)\n"
append text "xclkbuf clk clk_src vdrv 0 sg13g2_buf_4\n"
append text "\n* reads of word 4, 3, 4; inputs change 0.5 ns after CLK rises\n"
append text "va0 a0_src 0 pwl(0 0 2.5n 0 2.58n {vdd} {12.5n} {vdd} {12.58n} 0)\n"
append text "va1 a1_src 0 pwl(0 0 2.5n 0 2.58n {vdd} {12.5n} {vdd} {12.58n} 0)\n"
append text "va2 a2_src 0 pwl(0 {vdd} 2.5n {vdd} 2.58n 0 {12.5n} 0 {12.58n} {vdd})\n"
foreach pin {a0 a1 a2} { append text "r$pin ${pin}_src $pin 1k\n" }
append text "va3 a3 0 0\nvce ce_src 0 {vdd}\nrce ce_src ce 1k\n"
foreach pin {we tm mc0 mc1 mpol pd d0} { append text "v$pin $pin 0 0\n" }
append text "\n* control, decoder, bias\n"
append text "xctrl clk ce we a0 a1 a2 a3 tm mc0 mc1 mpol pd wlr al0 al1 al2 al3 wlenb preb bal balb wen se capclk lopen $skew pds pdsn vdd vddp 0 lcm_ctrl\n"
append text "xrow al0 al1 al2 al3 wlenb pds [join $wls] wlr vddp 0 lcm_rowdec\n"
append text "xbias ibias vbn vcl vch vbs vtr pds pdsn vddp 0 lcm_bias\n"
append text "xfoot vsa pds pdsn 0 lcm_arraysw\n"
append text "\n* column 0 and its io, Q loaded by a kit buffer and 10 fF\n"
append text "xs0 [join $wls] preb wen dl0 dlb0 bal balb vbn vcl vch vbs vtr pdsn $skew cout0 vdd vddp vsa 0 vpre lcm_colslice\n"
append text "xio0 d0 lopen dl0 dlb0 cout0 se capclk pds q0 vddp 0 lcm_io\n"
append text "xqload qload q0 vdrv 0 sg13g2_buf_1\ncq0 q0 0 10f\ncqo qload 0 2f\n"
append text "\n* the other 15 columns as loads: one copy, with its current on every\n* shared line drawn 15 times (scripts/macro_loads.tcl, replica_taps)\n"
append text [load_columns [list wl3 wl4 vdd vsa] 15]
foreach w {3 4} { append text "xload${w}_1 r_vpre r_vpre r_wl$w r_vdd r_vsa 0 lcm_bitcell\n" }
append text [macro_wires]
append text "\n* column 0: word 4 holds 1, word 3 holds 0, the rest a checkerboard\n"
set line ".ic"
for {set w 0} {$w < 16} {incr w} {
    set one [expr {$w == 4 || ($w != 3 && $w % 2)}]
    append line " v(xs0.xcell$w.q)=[expr {$one ? "{vdd}" : 0}] v(xs0.xcell$w.qb)=[expr {$one ? 0 : "{vdd}"}]"
    if {$w % 4 == 3} { append text "$line\n" ; set line ".ic" }
}
append text "* load cells of the other columns resolved, so that none starts at its\n"
append text "* metastable point and draws current through VSA\n"
append text ".ic v(xload3_1.q)={vdd} v(xload3_1.qb)=0 v(xload4_1.q)={vdd} v(xload4_1.qb)=0\n"
append text "* running from the start, as after a power-on PD pulse: the power-down\n"
append text "* flip-flop's master and slave hold the run state\n"
append text ".ic v(pds)=0 v(pdsn)={vdd} v(xctrl.mst)=0 v(xctrl.mstb)={vdd} v(xctrl.pst)=0 v(xctrl.pstb)={vdd}\n"
append text "\n.control\nsave v(clk) v(q0) v(vdd) v(cout0) v(wl3) v(wl4) v(capclk) v(xio0.m)\nset master = xio0.m\nset max_step = 0.2n\n.endc\n"
append text "\n.include access_search.inc\n.end\n"
write_file access.sp $text

# ------------------------------------------------------------------------------
# model_path: row path and capture for the macro's model
# ------------------------------------------------------------------------------
# The control, the row decoder and one io with the loads of the access deck:
# word 4's wordline carries its 16 cells and the macro's wire, column 0 its
# precharge, write driver and comparator, and the other columns stand in as
# one copy drawn 15 times. COUT is driven through a kit inverter.
# A warm-up read captures a 1, then COUT falls at tcout, 1 ns after CLK
# rises, in a read with a high phase of th. scripts/model_bench.tcl runs
# this deck.
set text "* model_path: wordline delay, capture time and clock to Q\n"
append text "* [string repeat = 78]\n* model_path.sp  row path and capture of the macro's model\n* [string repeat = 78]\n"
append text "* Generated by scripts/gen_benches.tcl; edit the generator, not this file.\n"
append text ".param th=2.5n tcout=9n\n"
append text "\n* supplies\nvdd  vdd  0 {vdd}\nvpre vpre 0 {vpre}\nvdrv vdrv 0 {vdd}\nvbr  vbr  0 {vdd}\n"
append text "\n* IBIAS from the bench rail through a PMOS mirror, 1:1\n"
append text "iref mref 0 10u\n"
append text "xmref mref mref vbr vbr sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
append text "xmout ibias mref vbr vbr sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
append text "\n* clock: warm-up read with 3 ns high, then a read with th high\n"
append text "vclk clk_src 0 pwl(0 0 2n 0 2.08n {vdd} 5n {vdd} 5.08n 0 8n 0 8.08n {vdd} {8n+th} {vdd} {8.08n+th} 0)\n"
append text "xclkbuf clk clk_src vdrv 0 sg13g2_buf_4\n"
append text "\n* reads of word 4\n"
append text "va2 a2 0 {vdd}\nvce ce_src 0 {vdd}\nrce ce_src ce 1k\n"
foreach pin {a0 a1 a3 we tm mc0 mc1 mpol pd d0} { append text "v$pin $pin 0 0\n" }
append text "\n* COUT high for the warm-up read, falling at tcout in the second\n"
append text "vcout cout_src 0 pwl(0 0 {tcout} 0 {tcout+50p} {vdd})\n"
append text "xicout cout0 cout_src vdd 0 sg13g2_inv_1\n"
append text "\n* control, decoder, bias\n"
append text "xctrl clk ce we a0 a1 a2 a3 tm mc0 mc1 mpol pd wlr al0 al1 al2 al3 wlenb preb bal balb wen se capclk lopen $skew pds pdsn vdd vddp 0 lcm_ctrl\n"
append text "xrow al0 al1 al2 al3 wlenb pds [join $wls] wlr vddp 0 lcm_rowdec\n"
append text "xbias ibias vbn vcl vch vbs vtr pds pdsn vddp 0 lcm_bias\n"
append text "xfoot vsa pds pdsn 0 lcm_arraysw\n"
append text "\n* io under test, Q loaded by a kit buffer and 10 fF\n"
append text "xio0 d0 lopen dl0 dlb0 cout0 se capclk pds q0 vddp 0 lcm_io\n"
append text "xqload qload q0 vdrv 0 sg13g2_buf_1\ncq0 q0 0 10f\ncqo qload 0 2f\n"
append text "\n* word 4's cells, one a column\n"
for {set c 0} {$c < 16} {incr c} { append text "xw4_$c vpre vpre wl4 vdd vsa 0 lcm_bitcell\n" }
append text "\n* column 0's precharge, write driver and comparator, bitlines at VPRE\n"
append text "xpre0 vpre vpre preb vpre lcm_precharge\n"
append text "xwd0 vpre vpre wen dl0 dlb0 0 lcm_wdrv\n"
append text "xcmp0 vpre vpre cout_c0 bal balb vbn vcl vch vbs vtr pdsn [join $skew] vddp 0 lcm_comp\n"
append text "\n* the other 15 columns as loads: one copy drawn 15 times\n"
append text [load_columns {} 15]
append text [macro_wires]
append text "\n* word 4's cells hold 1; running from the start, as in access\n"
set line ".ic"
for {set c 0} {$c < 16} {incr c} {
    append line " v(xw4_$c.q)={vdd} v(xw4_$c.qb)=0"
    if {$c % 4 == 3} { append text "$line\n" ; set line ".ic" }
}
append text ".ic v(pds)=0 v(pdsn)={vdd} v(xctrl.mst)=0 v(xctrl.mstb)={vdd} v(xctrl.pst)=0 v(xctrl.pstb)={vdd}\n"
append text "\n.include model_path_search.inc\n.end\n"
write_file model_path.sp $text
