#!/usr/bin/env tclsh
# ==============================================================================
# gen_retention.tcl  types out the array retention testbenches
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
set rows    16
set columns 16

source [file join $root scripts macro_loads.tcl]
set vsa_load [macro_vsa_load]

# checkerboard, q = 1 where row + column is odd
proc stored {row column} { return [expr {($row + $column) % 2}] }

proc cell_name {row column} { return "xc_${row}_${column}" }

# ------------------------------------------------------------------------------
# Array, shared by both decks
# ------------------------------------------------------------------------------
# Every cell sits on VSA, which lcm_arraysw ties to VSS in operation and lets
# rise in power-down.
proc array_lines {} {
    global rows columns
    set lines {}
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            lappend lines "[cell_name $row $column] bl$column blb$column wl$row vdd vsa 0 lcm_bitcell"
        }
    }
    return $lines
}

# the node of every cell that holds the stored high, then its low node
proc high_low_nodes {} {
    global rows columns
    set nodes {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set name [cell_name $row $column]
            if {[stored $row $column]} {
                lappend nodes $name.q $name.qb
            } else {
                lappend nodes $name.qb $name.q
            }
        }
    }
    return $nodes
}

proc initial_lines {directive} {
    set lines {}
    foreach {high low} [high_low_nodes] {
        lappend lines "$directive v($high)={vdd} v($low)=0"
    }
    return $lines
}

proc column_lines {} {
    global columns
    set lines {}
    for {set column 0} {$column < $columns} {incr column} {
        set parity [expr {$column % 2 ? "odd" : "even"}]
        lappend lines "xpc$column bl$column blb$column preb vpre lcm_precharge"
        lappend lines "xwd$column bl$column blb$column wen dl_$parity dlb_$parity 0 lcm_wdrv"
        lappend lines "cw_bl$column  bl$column  0 8f  \$ 40 um at 0.2 fF/um"
        lappend lines "cw_blb$column blb$column 0 8f  \$ 40 um at 0.2 fF/um"
        lappend lines "ccomp_bl$column  bl$column  0 28f"
        lappend lines "ccomp_blb$column blb$column 0 28f"
    }
    return $lines
}

proc clamp_lines {} {
    global rows
    set lines {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend lines "xcl$row wl$row pds 0 0 sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u"
        lappend lines "cw_wl$row wl$row 0 32f  \$ 160 um at 0.2 fF/um"
    }
    return $lines
}

# Signed q - qb of every cell at vector index INDEX, counted as right at LIMIT
# or above. A line that fails leaves the count short, so held_ok reads 0.
proc check_lines {index limit} {
    global rows columns
    set lines [list "let right = 0"]
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set name [cell_name $row $column]
            set sign [expr {[stored $row $column] ? "" : "-"}]
            lappend lines "let gap = ${sign}(v($name.q) - v($name.qb))"
            lappend lines "let right = right + (gap\[$index\] ge $limit)"
        }
    }
    return $lines
}

proc saves {} {
    global rows columns
    set nodes {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set name [cell_name $row $column]
            lappend nodes "v($name.q)" "v($name.qb)"
        }
    }
    set lines {}
    foreach {a b c d e f g h} $nodes {
        lappend lines [string trimright "save $a $b $c $d $e $f $g $h"]
    }
    return $lines
}

proc write_deck {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ruled {title} {
    set rule "* [string repeat - 78]"
    return [join [list $rule "* $title" $rule] \n]
}

# ------------------------------------------------------------------------------
# Stimulus helpers
# ------------------------------------------------------------------------------
set edge 0.08

# PWL from IDLE to ACTIVE during each {start stop} window, times in ns
proc window_pwl {idle active windows} {
    global edge
    set points [list 0 $idle]
    foreach window $windows {
        lassign $window start stop
        lappend points ${start}n $idle [format %gn [expr {$start + $edge}]] $active
        lappend points ${stop}n $active [format %gn [expr {$stop + $edge}]] $idle
    }
    return $points
}

proc pwl_line {name node points} {
    set line "$name $node 0 pwl("
    set out {}
    foreach {time value} $points {
        set item "$time $value "
        if {[string length $line] + [string length $item] > 88} {
            lappend out [string trimright $line]
            set line "+ "
        }
        append line $item
    }
    lappend out "[string trimright $line])"
    return [join $out "\n"]
}

proc banner {title file description} {
    set rule "* [string repeat = 78]"
    return [list $title $rule "* $file  $description" $rule \
        "* Generated by scripts/gen_retention.tcl; edit the generator, not this file."]
}

# ------------------------------------------------------------------------------
# leak.sp
# ------------------------------------------------------------------------------
# Four cycles on row 0 (read, write inverse, write back, read), then a long
# power-down, then a wake. Rows 1 to 15 have drivers too, held low, so the
# clamps alone hold the wordlines once vddp is down.
set cycle_times {2 12 22 32}

set wordline {}
set precharge_off {}
foreach start $cycle_times {
    lappend wordline [list [expr {$start + 0.3}] [expr {$start + 5}]]
    lappend precharge_off [list $start [expr {$start + 5.2}]]
}
set write_enable [lrange $wordline 1 2]

# row 0 is written inverse in cycle 1 and back in cycle 2, so even columns
# (q = 0) take DL high in cycle 1 and odd columns in cycle 2
set data_high(even) {{9 19}}
set data_high(odd)  {{19 29}}

set supply "{vdd}"
set deck [banner "lugcellmargin array retention leakage bench" leak.sp \
    "array leakage in power-down on the VSA footer"]
lappend deck ""
lappend deck ".param tpd=100m retain=1"
lappend deck "* carries tpd into the control block"
lappend deck "vtpd tpd_value 0 {tpd}"
lappend deck ""
lappend deck [ruled Supplies]
lappend deck "* vdd feeds the array alone. vdrv stands for the always-on drivers and"
lappend deck "* vddp for the periphery header, which is off in power-down."
lappend deck "vdd  vdd  0 {vdd}"
lappend deck "vdrv vdrv 0 {vdd}"
lappend deck "vpre vpre 0 {vpre}"
lappend deck [pwl_line vddp vddp [list 0 $supply 50n $supply 60n 0 {{tpd}} 0 {{tpd+10n}} $supply]]
lappend deck ""
lappend deck [ruled "Array ground"]
lappend deck "xft vsa pds_footer pdsn_footer 0 lcm_arraysw"
lappend deck "* the macro's own VSA grid load, so that retention and wake see the same node"
lappend deck "cw_vsa vsa 0 $vsa_load"
lappend deck ""
lappend deck [ruled "Power-down"]
lappend deck "* retain=0 keeps the footer switch on through power-down, which gives the"
lappend deck "* reference leakage with the cells on VSS."
lappend deck [pwl_line vpdb pdb [list 0 $supply 45n $supply 45.08n 0 {{tpd}} 0 {{tpd+80p}} $supply]]
lappend deck [pwl_line vswb swb [list 0 $supply 45n $supply 45.08n {{vdd*(1-retain)}} {{tpd}} {{vdd*(1-retain)}} {{tpd+80p}} $supply]]
lappend deck "xpds   pds         pdb        vdrv 0 sg13g2_inv_4"
lappend deck "xpdsf  pds_footer  swb        vdrv 0 sg13g2_inv_1"
lappend deck "xpdsnf pdsn_footer pds_footer vdrv 0 sg13g2_inv_4"
lappend deck ""
lappend deck [ruled "Row drivers and clamps"]
lappend deck [pwl_line vwl0 wlb0 [window_pwl $supply 0 $wordline]]
lappend deck "xwl0 wl0 wlb0 vddp 0 sg13g2_inv_4"
for {set row 1} {$row < $rows} {incr row} {
    lappend deck "xwl$row wl$row vddp vddp 0 sg13g2_inv_4"
}
foreach line [clamp_lines] { lappend deck $line }
lappend deck ""
lappend deck [ruled "Precharge and write drivers"]
lappend deck "* PREB is held high through power-down by its always-on driver. ccomp_*"
lappend deck "* stands for the comparator's input units (bitline budget 28 fF)."
lappend deck [pwl_line vpreb prebb [concat [window_pwl $supply 0 $precharge_off] [list 45n $supply 45.08n 0]]]
lappend deck "xpreb preb prebb vdrv 0 sg13g2_inv_8"
lappend deck [pwl_line vwen wenb [window_pwl $supply 0 $write_enable]]
lappend deck "xwen wen wenb vddp 0 sg13g2_inv_8"
foreach parity {even odd} {
    lappend deck [pwl_line vdl_$parity dlin_$parity [window_pwl $supply 0 $data_high($parity)]]
    lappend deck "xdl_$parity  dl_$parity  dlin_$parity vddp 0 sg13g2_inv_2"
    lappend deck "xdlb_$parity dlb_$parity dl_$parity   vddp 0 sg13g2_inv_2"
}
foreach line [column_lines] { lappend deck $line }
lappend deck ""
lappend deck [ruled "Array, checkerboard"]
foreach line [array_lines] { lappend deck $line }
lappend deck ""
foreach line [initial_lines .ic] { lappend deck $line }
lappend deck ""
lappend deck [ruled "Analysis"]
lappend deck "* The power-down runs for tpd with steps of up to tpd/400, because VSA"
lappend deck "* rises by leakage alone, slowest at ss_cold."
lappend deck ".control"
lappend deck "save v(vsa) v(pds) i(vdd) i(vpre)"
foreach line [saves] { lappend deck $line }
lappend deck "let tpd = @vtpd\[dc\]"
lappend deck "let supply = @vdd\[dc\]"
lappend deck "let tmax = tpd / 400"
lappend deck "let tstop = tpd + 10u"
lappend deck "let held_ok = 0"
lappend deck "tran 10p \$&tstop 0 \$&tmax"
lappend deck ""
lappend deck "* active cycles, reads at 2 and 32 ns, writes at 12 and 22 ns"
lappend deck "meas tran vsa_avg avg v(vsa) from=2n to=42n"
lappend deck "meas tran vsa_read1 max v(vsa) from=2n to=12n"
lappend deck "meas tran vsa_read2 max v(vsa) from=32n to=42n"
lappend deck "meas tran vsa_write max v(vsa) from=12n to=32n"
lappend deck ""
lappend deck "* power-down, late window"
lappend deck "let from = 0.8 * tpd"
lappend deck "meas tran ileak avg i(vdd) from=\$&from to=\$&tpd"
lappend deck "meas tran ipre avg i(vpre) from=\$&from to=\$&tpd"
lappend deck "meas tran vsa_end find v(vsa) at=\$&tpd"
lappend deck "meas tran vsa_late find v(vsa) at=\$&from"
lappend deck ""
lappend deck "* wake, from PDS falling to VSA back within 20 mV of VSS"
lappend deck "let half = \$&supply / 2"
lappend deck "meas tran twake trig v(pds) val=\$&half fall=1 targ v(vsa) val=0.02 td=\$&tpd fall=1"
lappend deck ""
lappend deck "* every cell at the end of power-down and after the wake"
lappend deck "let pd_index = mean(time le tpd) * length(time) - 1"
lappend deck "let pd_limit = (\$&supply - vsa_end) / 2"
foreach line [check_lines pd_index pd_limit] { lappend deck $line }
lappend deck "let right_pd = right"
lappend deck "let end_index = length(time) - 1"
lappend deck "let end_limit = \$&supply / 2"
foreach line [check_lines end_index end_limit] { lappend deck $line }
lappend deck "let held_ok = (right_pd + right) eq 512"
lappend deck ""
lappend deck "let array_leak_ua = -ileak * 1e6"
lappend deck "let vpre_leak_ua = -ipre * 1e6"
lappend deck "let vsa_v = vsa_end"
lappend deck "let vsa_drift_mv = (vsa_end - vsa_late) * 1e3"
lappend deck "let vsa_avg_mv = vsa_avg * 1e3"
lappend deck "let vsa_read_peak_mv = max(vsa_read1, vsa_read2) * 1e3"
lappend deck "let vsa_write_peak_mv = vsa_write * 1e3"
lappend deck "let wake_ns = twake * 1e9"
foreach figure {array_leak_ua vsa_v vsa_drift_mv vpre_leak_ua held_ok vsa_avg_mv vsa_read_peak_mv vsa_write_peak_mv wake_ns} {
    lappend deck "echo \"$figure = \$&$figure\""
}
lappend deck ".endc"
lappend deck ""
lappend deck ".end"
write_deck [file join $root benches leak.sp] "[join $deck \n]\n"

# ------------------------------------------------------------------------------
# hold.sp
# ------------------------------------------------------------------------------
# The whole array sits in power-down on the footer and sets VSA for this
# corner and seed. A separate cell, whose VSA follows the array's through a
# unity-gain source, gives the butterfly, so the forcing current of the
# sweep cannot move VSA. Each sweep's first point solves the whole array as
# an operating point would (76 Newton iterations at tt), so there is no
# separate operating point: the array is checked at the first point.
set deck [banner "lugcellmargin bitcell hold margin in retention" hold.sp \
    "bitcell hold SNM at the power-down VSA"]
lappend deck ""
lappend deck [ruled Supplies]
lappend deck "* The periphery rail vddp is off. vdrv stands for the always-on drivers."
lappend deck "vdd  vdd  0 {vdd}"
lappend deck "vdrv vdrv 0 {vdd}"
lappend deck "vpre vpre 0 {vpre}"
lappend deck "vddp vddp 0 0"
lappend deck ""
lappend deck [ruled "Array ground and power-down"]
lappend deck "vpdb pdb 0 0"
lappend deck "xpds  pds  pdb vdrv 0 sg13g2_inv_4"
lappend deck "xpdsn pdsn pds vdrv 0 sg13g2_inv_4"
lappend deck "xft vsa pds pdsn 0 lcm_arraysw"
lappend deck "* the macro's own VSA grid load, as in the leak and whole-macro benches"
lappend deck "cw_vsa vsa 0 $vsa_load"
lappend deck ""
lappend deck [ruled "Row drivers and clamps"]
for {set row 0} {$row < $rows} {incr row} {
    lappend deck "xwl$row wl$row vddp vddp 0 sg13g2_inv_4"
}
foreach line [clamp_lines] { lappend deck $line }
lappend deck ""
lappend deck [ruled "Precharge and write drivers, off"]
lappend deck "xpreb preb pdb  vdrv 0 sg13g2_inv_8"
lappend deck "xwen  wen  vddp vddp 0 sg13g2_inv_8"
foreach parity {even odd} {
    lappend deck "xdl_$parity  dl_$parity  vddp vddp 0 sg13g2_inv_2"
    lappend deck "xdlb_$parity dlb_$parity vddp vddp 0 sg13g2_inv_2"
}
foreach line [column_lines] { lappend deck $line }
lappend deck ""
lappend deck [ruled "Array, checkerboard"]
foreach line [array_lines] { lappend deck $line }
lappend deck ""
foreach line [initial_lines .nodeset] { lappend deck $line }
lappend deck ""
lappend deck [ruled "Cell under test"]
lappend deck "* Both bitlines at VSS, the worst case for the high node, because the"
lappend deck "* floating bitlines settle near VSS at every hot corner."
lappend deck "xh blh blbh wlh vdd vsah 0 lcm_bitcell"
lappend deck "esah vsah 0 vsa 0 1"
lappend deck "vwlh  wlh  0 0"
lappend deck "vblh  blh  0 0"
lappend deck "vblbh blbh 0 0"
lappend deck ""
lappend deck "* node forcing for the butterfly, as in cell.sp"
lappend deck "vq   forceq  0 0"
lappend deck "vqb  forceqb 0 0"
lappend deck "rq   forceq  xh.q  1m"
lappend deck "rqb  forceqb xh.qb 1e12"
lappend deck ""
lappend deck [ruled "Analysis"]
lappend deck "* The first point must keep every cell at its stored value. With the"
lappend deck "* default 100 direct iterations the operating point fell back to gmin"
lappend deck "* stepping at ss_cold for one seed, which lost the nodesets and left all"
lappend deck "* 256 cells at their metastable point (VSA 0.40 V instead of 0.20 V); 1000"
lappend deck "* keep it on the nodesets, and the check below stops the run if any cell"
lappend deck "* is unresolved."
lappend deck ".options itl1=1000"
lappend deck ".control"
lappend deck "save v(vsa) v(xh.q) v(xh.qb)"
set saved {}
foreach {high low} [high_low_nodes] {
    lappend saved "v($high) v($low)"
    if {[llength $saved] == $columns} {
        lappend deck "save [join $saved]"
        set saved {}
    }
}
lappend deck "let supply = @vdd\[dc\]"
lappend deck "* held as a string, because each dc sweep opens a new plot"
lappend deck "set supply_hold = \$&supply"
lappend deck ""
lappend deck "* butterfly, q forced"
lappend deck "* 20 mV steps, because every point solves the whole array. They read the"
lappend deck "* hold SNM 0.5 mV low against 2 mV steps at ff_hot."
lappend deck "dc vq 0 \$supply_hold 20m"
lappend deck "let wrong = 0"
foreach {high low} [high_low_nodes] {
    lappend deck "if v($high)\[0\] - v($low)\[0\] < 0.5" "  let wrong = wrong + 1" "end"
}
lappend deck "if wrong > 0"
lappend deck "  echo \"Error: hold: \$&wrong cells not at their stored value at the first point\""
lappend deck "  quit 1"
lappend deck "end"
lappend deck "let vsa_op = v(vsa)\[0\]"
lappend deck "set vsa_hold = \$&vsa_op"
lappend deck "wrdata snm_qb.dat v(xh.qb)"
lappend deck ""
lappend deck "* butterfly, qb forced"
lappend deck "alter rq = 1e12"
lappend deck "alter rqb = 1m"
lappend deck "dc vqb 0 \$supply_hold 20m"
lappend deck "wrdata snm_q.dat v(xh.q)"
lappend deck ""
lappend deck "echo \"hold_vsa_v = \$vsa_hold\""
lappend deck ".endc"
lappend deck ""
lappend deck ".end"
write_deck [file join $root benches hold.sp] "[join $deck \n]\n"
