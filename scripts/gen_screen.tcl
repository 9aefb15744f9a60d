#!/usr/bin/env tclsh
# ==============================================================================
# gen_screen.tcl  types out the margin-screen testbench
# ==============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts macro_loads.tcl]
source [file join $root scripts screen_phase.tcl]

# ------------------------------------------------------------------------------
# Timing and the screen
# ------------------------------------------------------------------------------
# In a decision run CLK rises at clock_rise and stays high, so the wordline is
# held on. The run of code k ends at clock_rise + decision_base + k *
# decision_step. At tt the 4 uA cell decides about 1.9 ns after the
# wordline at code 0 and 0.4 ns later for each code, and the planted offset
# adds up to 0.2 ns, so ss_cold keeps about a nanosecond to spare. The timed
# reads hold CLK high for the screen high phase of the supply and
# temperature, as the datasheet gives it (a tester knows those, not the
# process corner), and sample Q capture_wait after the falling edge.
set clock_rise    0.5e-9
set decision_base 4.5e-9
set decision_step 0.7e-9
set capture_wait  1.5e-9
set edge          80e-12
set held_high     100e-9
set plant         12e-3
set weak_word     0
set bits          16

proc ns {seconds} { return [format "%.6gn" [expr {$seconds * 1e9}]] }

proc read_subckt {file name} {
    set handle [open [file join $::root {*}$file]]
    set text [read $handle]
    close $handle
    if {![regexp "\\.subckt $name .*?\\.ends $name" $text body]} { error "gen_screen: no $name in $file" }
    return $body
}

# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------
# A weak side has a resistive defect of 150 kOhm between its access device
# and the storage node, the usual weak-cell defect, so it sinks about 4 uA
# from a bitline at VPRE at every corner instead of 35 to 75 uA. The access
# device keeps its size, so the wordline couples the same charge into both
# bitlines; a long-channel access device coupled about 100 mV more into its
# own line and swung the read the wrong way first. xpg1 sits on BL and xpg2
# on BLB.
set defect_ohm 150e3

proc weak_cell {name devices} {
    set body [read_subckt {cells lcm_bitcell.spice} lcm_bitcell]
    regsub -all {lcm_bitcell} $body $name body
    foreach device $devices {
        set pattern [format {\n(%s +\S+ +WL) +(q|qb) +(VSS +sg13_lv_nmos [^\n]*)} $device]
        set defect [format "\n\\1 \\2_defect \\3\nr%s_defect \\2_defect \\2 %g" $device $::defect_ohm]
        if {![regsub $pattern $body $defect body]} { error "gen_screen: the bitcell's $device was not found" }
    }
    return "$body\n\n"
}

# The dead cell keeps its drains on the bitlines but has both access gates
# on VSS, so it draws no read current.
proc dead_cell {} {
    set body [read_subckt {cells lcm_bitcell.spice} lcm_bitcell]
    regsub -all {lcm_bitcell} $body screen_deadcell body
    if {[regsub -all {(xpg[12] +\S+ +)WL( +\S+ +VSS +sg13_lv_nmos)} $body {\1VSS\2} body] != 2} {
        error "gen_screen: the bitcell's access devices were not found"
    }
    return "$body\n\n"
}

# The sense gate of lcm_io on its own, for columns without an io block
proc sense_gate {} {
    set body [read_subckt {cells lcm_io.spice} lcm_io]
    set kept {}
    foreach line [split $body \n] {
        if {[regexp {^x(ps1|ps2|ns1|ns2|psi|nsi) } $line]} { lappend kept $line }
    }
    if {[llength $kept] != 6} { error "gen_screen: the io's sense gate was not found" }
    return ".subckt screen_sense COUT SE VDDP VSS\n[join $kept \n]\n.ends screen_sense\n\n"
}

# ------------------------------------------------------------------------------
# Columns
# ------------------------------------------------------------------------------
# A copy of the macro's slice under a new name, with word 0's cell replaced.
# With words = 1 the other 15 cells are left out. They add only their access
# drains, about 3 fF of the 30 fF on a bitline, so such a column swings
# slightly faster and kicks VBN slightly harder than in the macro.
proc column {name cell words {params ""}} {
    set body [read_subckt {macro lcm_colslice.spice} lcm_colslice]
    regsub -all {lcm_colslice} $body $name body
    set target "xcell$::weak_word bl blb WL$::weak_word VDD VSA VSS lcm_bitcell"
    if {[string first $target $body] < 0} { error "gen_screen: no $target in the slice" }
    set body [string map [list $target "[regsub { lcm_bitcell$} $target {}] $cell"] $body]
    set kept {}
    foreach line [split $body \n] {
        if {[regexp {^xcell(\d+) } $line -> word] && $word >= $words} { continue }
        if {$params ne "" && [regexp {^\.subckt } $line]} { append line " params: $params" }
        lappend kept $line
    }
    if {[llength [lsearch -all -regexp $kept {^xcell}]] != $words} { error "gen_screen: the slice's cells were not found" }
    return "[join $kept \n]\n\n"
}

# The planted offset sits in the BL lead, as in the comp bench: vplant drops
# its value towards INP, so a plant of +X moves the trip point by +X. A bare
# source on the input gates failed the code-3 operating point and cut the
# time step tenfold in the reads of 1s at tt, so 10 Ohm (microvolts at the
# gates' charging current) separates it from INP.
proc offset_column {} {
    set body [column screen_offset screen_weakcell 16 plant=0]
    set target "xcmp bl blb COUT"
    if {[string first $target $body] < 0} { error "gen_screen: no comparator in the slice" }
    return [string map [list $target "vplant bl bl_plant {plant}\nrplant bl_plant inp 10\nxcmp inp blb COUT"] $body]
}

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
set skew "e1a e1b e1c e2a e2b e2c"
set wls {}
for {set w 0} {$w < 16} {incr w} { lappend wls wl$w }

set text "* screen: weak, dead and offset columns against codes 0 to 3\n"
append text "* [string repeat = 78]\n* screen.sp  sixteen columns reading solid data, the screen high phase\n* [string repeat = 78]\n"
append text "* Generated by scripts/gen_screen.tcl; edit the generator, not this file.\n"
append text "\n.include ../macro/lcm_colslice.spice\n"
append text ".param vdd=1.2 vpre=0.8 ibias=10u one=0 tm=0 mc0=0 mc1=0 mpol=0 high=[ns $held_high]\n"
# Every operating point of this deck falls back from plain Newton iteration
# to gmin stepping (CI logs); noopiter starts there, with the same figures to
# the last digit at all five corners (hand runs, design notes section 12.2).
append text ".options klu noopiter\n"

append text "\n* cells and columns\n"
append text [weak_cell screen_weakbl {xpg1}]
append text [weak_cell screen_weakblb {xpg2}]
append text [weak_cell screen_weakcell {xpg1 xpg2}]
append text [dead_cell]
append text [sense_gate]
append text [column screen_column_bl screen_weakbl 16]
append text [column screen_column_blb screen_weakblb 16]
append text [offset_column]
append text [column screen_dead screen_deadcell 1]
append text [column screen_neighbour lcm_bitcell 1]

append text "\n* supplies\nvdd  vdd  0 {vdd}\nvpre vpre 0 {vpre}\nvdrv vdrv 0 {vdd}\nvbr  vbr  0 {vdd}\n"
append text "\n* IBIAS from the bench rail through PMOS mirrors, one for the macro, one for the DC copy\n"
append text "iref mref 0 {2*ibias}\n"
append text "xmref mref mref vbr vbr sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u\n"
append text "xmout ibias mref vbr vbr sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"
append text "xmdc ibiasdc mref vbr vbr sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u\n"

append text "\n* clock: one rising edge, then high for the parameter high\n"
append text "* the temperature, for the screen high phase\nbtemp temp_probe 0 v=temper\n"
append text "vclk clk_src 0 pwl(0 0 [ns $clock_rise] 0 [ns [expr {$clock_rise + $edge}]] {vdd} {[ns $clock_rise]+high} {vdd} {[ns [expr {$clock_rise + $edge}]]+high} 0)\n"
append text "xclkbuf clk clk_src vdrv 0 sg13g2_buf_4\n"

append text "\n* word 0 read; test-mode pins from parameters, through 1k\n"
foreach pin {a0 a1 a2 a3 we pd} { append text "v$pin $pin 0 0\n" }
append text "vce ce_src 0 {vdd}\nrce ce_src ce 1k\n"
foreach pin {tm mc0 mc1 mpol} { append text "v$pin ${pin}_src 0 {vdd*$pin}\nr$pin ${pin}_src $pin 1k\n" }

append text "\n* control, decoder, bias, array footer\n"
append text "xctrl clk ce we a0 a1 a2 a3 tm mc0 mc1 mpol pd wlr al0 al1 al2 al3 wlenb preb bal balb wen se capclk lopen $skew pds pdsn vdd vddp 0 lcm_ctrl\n"
append text "xrow al0 al1 al2 al3 wlenb pds [join $wls] wlr vddp 0 lcm_rowdec\n"
append text "xbias ibias vbn vcl vch vbs vtr pds pdsn vddp 0 lcm_bias\n"
append text "xfoot vsa pds pdsn 0 lcm_arraysw\n"

# Column kinds: 0 weak on BL, 1 weak on BLB, 2 dead, 3 and 4 weak on both
# sides with +12 and -12 mV planted, 5 one neighbour for the other eleven.
# The neighbours are identical at a corner, so column 5 carries its current
# on every shared line eleven times (replica_taps in scripts/macro_loads.tcl).
set kinds {screen_column_bl screen_column_blb screen_dead screen_offset screen_offset screen_neighbour}
set millivolts [format %g [expr {$plant * 1e3}]]
set plants [list {} {} {} " plant=${millivolts}m" " plant=-${millivolts}m" {}]
set copies [expr {$bits - 5}]
set shared [list wl0 preb wen bal balb vbn vcl vch vbs vtr pdsn {*}$skew vdd vddp vsa vpre se]
append text "\n* sixteen columns: two weak, one dead, two with a planted offset, column 5 for the other eleven\n"
for {set b 0} {$b < 6} {incr b} {
    set kind [lindex $kinds $b]
    set ports [list {*}$wls preb wen dl$b dlb$b bal balb vbn vcl vch vbs vtr pdsn {*}$skew cout$b vdd vddp vsa 0 vpre]
    if {$b < 2} {
        append text "xs$b [join $ports] $kind\n"
        append text "xio$b 0 lopen dl$b dlb$b cout$b se capclk pds q$b vddp 0 lcm_io\ncq$b q$b 0 10f\n"
    } elseif {$b < 5} {
        append text "xs$b [join $ports] $kind[lindex $plants $b]\n"
        append text "xsense$b cout$b se vddp 0 screen_sense\nvdl$b dl$b 0 0\nvdlb$b dlb$b 0 0\n"
    } else {
        append text [replica_taps $shared $copies]
        set tapped {}
        foreach net $ports { lappend tapped [expr {$net in $shared ? "r_$net" : $net}] }
        append text "xs$b [join $tapped] $kind\n"
        append text "xsense$b sense$b cout$b r_se r_vddp 0 sg13g2_nand2_1\nvdl$b dl$b 0 0\nvdlb$b dlb$b 0 0\n"
    }
}
foreach net [list preb wen bal balb vbn vcl vch vbs vtr pdsn {*}$skew] {
    append text [format "cw_%-5s %-5s 0 %s ; the macro's wire across its 16 slices\n" $net $net [macro_line_load $net]]
}
append text [format "cw_%-5s %-5s 0 %s ; the macro's VSA grid, as in every bench\n" vsa vsa [macro_vsa_load]]

# Six copies of the comparator, one for each code and polarity, on a bias
# cell of their own. A servo in the bench holds each copy's output at VDD/2,
# so the operating point gives the DC threshold. Its 1 s time constant keeps
# the inputs still through the transients.
append text "\n* DC copies of the comparator, held at their trip points by a servo\n"
append text "ehalf half 0 vdd 0 0.5\n"
append text "xdcbias ibiasdc dcvbn dcvcl dcvch dcvbs dcvtr 0 vdd vdd 0 lcm_bias\n"
foreach pol {0 1} {
    foreach code {1 2 3} {
        set name dc${code}p$pol
        set enables {}
        foreach side {1 2} {
            foreach group {a b c} {
                set off [expr {$side == $pol + 1 && [lsearch [lrange {a b c} 0 [expr {$code - 1}]] $group] >= 0}]
                lappend enables [expr {$off ? 0 : "vdd"}]
            }
        }
        # polarity 0 moves INP, which raises OUT; polarity 1 moves INN, which lowers it
        set servo [expr {$pol ? "${name}out half" : "half ${name}out"}]
        append text "e${name}  ${name}err 0 $servo 10\n"
        append text "r${name}  ${name}err ${name}srv 1g\nc${name}  ${name}srv 0 1n\n"
        set moved [expr {$pol ? "${name}inn" : "${name}inp"}]
        set fixed [expr {$pol ? "${name}inp" : "${name}inn"}]
        append text "e${name}m $moved vpre ${name}srv 0 1\nv${name}f $fixed vpre 0\n"
        append text "x${name}  ${name}inp ${name}inn ${name}out 0 vdd dcvbn dcvcl dcvch dcvbs dcvtr vdd [join $enables] vdd 0 lcm_comp\n"
        append text "x${name}s ${name}sense ${name}out vdd vdd 0 sg13g2_nand2_1\n"
    }
}

append text "\n* solid data, 0s for one = 0 and 1s for one = 1; bitlines at VPRE\n"
set words {16 16 1 16 16 1}
for {set b 0} {$b < 6} {incr b} {
    set count [lindex $words $b]
    set line ".ic"
    for {set w 0} {$w < $count} {incr w} {
        append line " v(xs$b.xcell$w.q)={vdd*one} v(xs$b.xcell$w.qb)={vdd*(1-one)}"
        if {$w % 8 == 7 || $w == $count - 1} { append text "$line\n" ; set line ".ic" }
    }
}
append text "* bitlines precharged, as a guess for the operating point\n"
set line ".nodeset"
for {set b 0} {$b < 6} {incr b} {
    append line " v(xs$b.bl)={vpre} v(xs$b.blb)={vpre}"
}
append text "$line\n"
append text "* running, as after a power-on PD pulse: the power-down flip-flop holds the run state\n"
append text ".ic v(pds)=0 v(pdsn)={vdd} v(xctrl.mst)=0 v(xctrl.mstb)={vdd} v(xctrl.pst)=0 v(xctrl.pstb)={vdd}\n"
append text ".nodeset v(pds)=0 v(pdsn)={vdd} v(xctrl.mst)=0 v(xctrl.mstb)={vdd} v(xctrl.pst)=0 v(xctrl.pstb)={vdd}\n"

# ------------------------------------------------------------------------------
# Control
# ------------------------------------------------------------------------------
# Every figure goes to screen_figures.txt and the waveforms of each decision
# run to screen_cK_pP.txt, for benches/screen_post.tcl, which reads the
# vectors in this order.
set waves [list v(wl$weak_word) v(xio0.sn) v(xio1.sn) v(xsense2.sn) v(xsense3.sn) v(xsense4.sn)]
foreach b {0 1 3 4 5} { lappend waves v(xs$b.bl) v(xs$b.blb) }
lappend waves v(cout0) v(cout1) v(xs0.xcmp.x) v(xs0.xcmp.d) v(xs1.xcmp.x) v(xs1.xcmp.d) v(vbn) v(vbs)

append text "\n.control\n"
append text "save [join $waves] v(q0) v(q1) v(vdd) v(temp_probe)"
foreach pol {0 1} { foreach code {1 2 3} { append text " v(dc${code}p${pol}srv)" } }
append text "\n"
append text "echo \"* screen figures\" > screen_figures.txt\n"
append text "op\nlet level = v(vdd)\nset vddval = \"\$&level\"\n"
append text "let level = v(temp_probe)\nset tempval = \"\$&level\"\n"
append text "let phase = 0\n"
foreach entry [lreverse $screen_phases] {
    lassign $entry supply temperature phase
    append text "if (\$vddval gt $supply) & (\$tempval gt $temperature)\n  let phase = $phase\nend\n"
}
append text "let level = phase\nset high_val = \"\$&level\"\n"
append text "let level = phase + [format %.4g [expr {$clock_rise + $edge + $capture_wait}]]\nset sample_at = \"\$&level\"\n"
append text "let level = phase + [format %.4g [expr {$clock_rise + $edge + $capture_wait + 0.1e-9}]]\nset stop_at = \"\$&level\"\n"

# DC thresholds from the operating point of the servoed copies: the input
# that moved, against VPRE, towards the expected data
append text "\n* DC thresholds of the comparator copies\n"
foreach pol {0 1} {
    foreach code {1 2 3} {
        append text "let figure = -1000 * v(dc${code}p${pol}srv)\n"
        append text "echo \"dc_thr${code}_pol${pol}_mv = \$&figure\" >> screen_figures.txt\n"
    }
}

proc setup {code pol} {
    set text "alterparam one = $pol\nalterparam mpol = $pol\nalterparam tm = [expr {$code > 0}]\n"
    append text "alterparam mc0 = [expr {$code & 1}]\nalterparam mc1 = [expr {$code >> 1}]\nreset\n"
    return $text
}

# solid 0s are read with MPOL = 0 and solid 1s with MPOL = 1
append text "\n* decision runs, wordline held on\n"
foreach pol {0 1} {
    foreach code {0 1 2 3} {
        append text [setup $code $pol]
        append text "tran 50p [ns [expr {$clock_rise + $decision_base + $code * $decision_step}]]\n"
        append text "wrdata screen_c${code}_p${pol}.txt [join $waves]\n"
    }
}

# Q after the falling edge; a fresh measure name each run, so a failed
# measure cannot leave the previous run's value behind.
append text "\n* timed reads at the screen high phase\n"
append text "alterparam high = \$high_val\n"
foreach pol {0 1} {
    foreach code {0 3} {
        append text [setup $code $pol]
        append text "tran 50p \$stop_at\n"
        foreach bit {0 1} {
            append text "meas tran q${bit}c${code}p$pol find v(q$bit) at=\$sample_at\n"
            append text "echo \"q${bit}_c${code}_p$pol = \$&q${bit}c${code}p$pol\" >> screen_figures.txt\n"
        }
    }
}
append text "echo \"vdd = \$vddval\" >> screen_figures.txt\n"
append text "let level = \$high_val * 1e9\necho \"high_ns = \$&level\" >> screen_figures.txt\n"
append text ".endc\n.end\n"

set handle [open [file join $root benches screen.sp] w]
puts -nonewline $handle $text
close $handle
