# ==============================================================================
# draw_comp.tcl  sense comparator of the column slice in Magic
# ==============================================================================
# Sourced by draw_slice.tcl. Everything is centred on x = 3.77, the middle of
# the unit rows, and drawn from the bottom up: PMOS well, NMOS tail, units.

# ------------------------------------------------------------------------------
# Sizes as drawn, from cells/lcm_comp.spice
# ------------------------------------------------------------------------------
#   device            W per finger  L      fingers
#   unit input        0.25          0.55   16 a side
#   unit switch       0.25          0.13   16 a side
#   M3, M4, M6        6.0           0.30   2 each
#   M5 tail           1.1           0.50   4
#   M7 sink           1.1           0.50   2
#   xcn               0.5           0.13   1
#   xbaln             1.0           0.13   3
#   xbalp             0.5           0.13   3
#   xcp, xrstn, xrstp 1.0           0.13   1
#   xpd               0.3           0.13   1
# A size change moves the coordinates below by hand.

# ------------------------------------------------------------------------------
# Input units
# ------------------------------------------------------------------------------
# One diffusion row holds four unit stacks in the order A1 B1 B2 A2, where A is
# the M1 side (INN, drains on D) and B the M2 side (INP, drains on X):
#   D sw in T in sw X sw in T in sw D
# so both sides share one centroid. Eight such rows give the 16 units a side,
# with a shorted dummy beside each end of every row.
set unit_row {
    {cl 0.30 0.30} {d 0.07 0.25} {g 0.13 0.25} {d 0.18 0.25} {g 0.55 0.25} {d 0.07 0.25}
    {c 0.30 0.30} {d 0.07 0.25} {g 0.55 0.25} {d 0.18 0.25} {g 0.13 0.25} {d 0.07 0.25}
    {c 0.30 0.30} {d 0.07 0.25} {g 0.13 0.25} {d 0.18 0.25} {g 0.55 0.25} {d 0.07 0.25}
    {c 0.30 0.30} {d 0.07 0.25} {g 0.55 0.25} {d 0.18 0.25} {g 0.13 0.25} {d 0.07 0.25}
    {cr 0.30 0.30}
}
set dummy_row {{cl 0.34 0.30} {g 0.13 0.30} {cr 0.34 0.30}}

# switch gate of each unit, bottom row first, on the switch lines A1 B1 B2 A2
set unit_groups {
    A1 {VDD VDD VDD VDD E1A E1A E1B E1C}
    B1 {VDD VDD VDD VDD E2A E2A E2B E2C}
    B2 {VDD VDD VDD VDD E2A E2B E2B E2C}
    A2 {VDD VDD VDD VDD E1A E1B E1B E1C}
}

proc unit_rows {y0} {
    global unit_row dummy_row
    # four rows at the diffusion pitch, then a gap row for the switch
    # contacts below each of the upper four
    set ys {}
    set y $y0
    for {set r 0} {$r < 8} {incr r} {
        lappend ys $y
        set y [expr {$y + ($r < 3 ? 0.51 : 1.78)}]
    }
    foreach y $ys {
        set xs [row n 1.02 $y $unit_row]
        row n 0.0 $y $dummy_row
        row n 6.73 $y $dummy_row
    }
    return [list $ys $xs]
}

# Gates, strips and lanes of the unit rows. The switch line of each group
# gets one contact at its foot, in the gap row below it, where the input
# gate narrows to 0.13 um on its far side to make room. Lanes carry the
# enables to the left edge, A-side enables on the lower lane of a gap row.
proc unit_wiring {ys xs} {
    global unit_groups
    set top_row [lindex $ys end]
    set bottom_row [lindex $ys 0]

    # contact strips D T X T D
    foreach i {0 6 12 18 24} {
        set x [lindex $xs $i]
        rect m1 [expr {$x - 0.13}] [expr {$bottom_row - 0.13}] [expr {$x + 0.13}] [expr {$top_row + 0.13}]
    }

    # input gates
    set lane_inp [expr {$top_row + 0.635}]
    set lane_inn [expr {$top_row + 1.16}]
    foreach {i side lane} {4 r inn 8 l inp 16 r inp 20 l inn} {
        set x [lindex $xs $i]
        set left [expr {$x - 0.275}]
        set right [expr {$x + 0.275}]
        if {$side eq "r"} {
            set nl [expr {$right - 0.13}]; set nr $right
        } else {
            set nl $left; set nr [expr {$left + 0.13}]
        }
        set y_pad [set lane_$lane]
        rect poly $nl [expr {$bottom_row - 0.305}] $nr $y_pad
        foreach y $ys {
            rect poly $left [expr {$y - 0.305}] $right [expr {$y + 0.305}]
        }
        polycontact [expr {($nl + $nr) / 2.0}] $y_pad
        if {$lane eq "inp"} { via1 [expr {($nl + $nr) / 2.0}] $y_pad }
    }
    set inn_left [expr {[lindex $xs 4] + 0.21}]
    set inn_right [expr {[lindex $xs 20] - 0.21}]
    rect m1 [expr {$inn_left - 0.13}] [expr {$lane_inn - 0.13}] [expr {$inn_right + 0.13}] [expr {$lane_inn + 0.13}]
    set inp_right [expr {[lindex $xs 16] + 0.21}]
    rect m2 0.55 [expr {$lane_inp - 0.15}] [expr {$inp_right + 0.15}] [expr {$lane_inp + 0.15}]

    # switch lines
    set lanes {}
    foreach {line i dir offset} {A1 2 1 0.635 B1 10 -1 1.145 B2 14 1 1.145 A2 22 -1 0.635} {
        set x [lindex $xs $i]
        set groups [dict get $unit_groups $line]
        set first 0
        for {set r 0} {$r < 8} {incr r} {
            set group [lindex $groups $r]
            if {$r < 7 && [lindex $groups [expr {$r + 1}]] eq $group} { continue }
            if {$first == 0} {
                set y_pad [expr {$bottom_row - 0.635}]
            } else {
                set y_pad [expr {[lindex $ys [expr {$first - 1}]] + $offset}]
            }
            set top [expr {[lindex $ys $r] + 0.305}]
            rect poly [expr {$x - 0.065}] $y_pad [expr {$x + 0.065}] $top
            set xp [expr {$x + $dir * 0.295}]
            rect poly [expr {min($x, $xp) - 0.065}] [expr {$y_pad - 0.15}] [expr {max($x, $xp) + 0.065}] [expr {$y_pad + 0.15}]
            polycontact $xp $y_pad
            via1 $xp $y_pad
            lappend lanes [list $group $y_pad $xp]
            set first [expr {$r + 1}]
        }
    }
    foreach lane $lanes {
        lassign $lane group y xp
        set key "$group,$y"
        if {![info exists reach($key)] || $reach($key) < $xp} { set reach($key) $xp }
    }
    set enables {}
    foreach key [lsort [array names reach]] {
        lassign [split $key ,] group y
        if {$group eq "VDD"} {
            rect m2 1.60 [expr {$y - 0.15}] 7.06 [expr {$y + 0.15}]
        } else {
            rect m2 0.05 [expr {$y - 0.15}] [expr {$reach($key) + 0.15}] [expr {$y + 0.15}]
            dict lappend enables $group $y
        }
    }

    # E1B and E2B each have two lanes, joined on Metal3 at the left edge
    foreach {group x} {E1B 0.25 E2B 0.80} {
        set heights [lsort -real [dict get $enables $group]]
        foreach y $heights { via2 $x $y }
        rect m3 [expr {$x - 0.15}] [lindex $heights 0] [expr {$x + 0.15}] [lindex $heights end]
    }

    # dummies: gate and both contacts on VSS, bar below the rows
    foreach {gate c1 c2} {0.405 0.15 0.66 7.135 6.88 7.39} {
        rect poly [expr {$gate - 0.065}] [expr {$bottom_row - 0.635}] [expr {$gate + 0.065}] [expr {$top_row + 0.305}]
        polycontact $gate [expr {$bottom_row - 0.635}]
        foreach c [list $c1 $c2] {
            rect m1 [expr {$c - 0.13}] [expr {$bottom_row - 0.785}] [expr {$c + 0.13}] [expr {$top_row + 0.13}]
        }
        rect m1 [expr {$c1 - 0.13}] [expr {$bottom_row - 0.785}] [expr {$c2 + 0.13}] [expr {$bottom_row - 0.485}]
    }
    return [list $lane_inp $lane_inn $enables]
}

# ------------------------------------------------------------------------------
# Comparator
# ------------------------------------------------------------------------------
# Vertical nets between the parts run on Metal3: X at 2.41 and 5.13, D at
# 3.77, OUT at 6.32, VDD at 6.91, VSS at 7.42 (and 0.25 below the units).
proc draw_comp {} {
    load lcm_comp
    box 0 0 0 0

    # ---- PMOS well ---------------------------------------------------------
    rect nwell 0.30 0.0 7.40 10.25
    rect nsd 1.70 0.30 5.90 0.60
    contactrow nsc 1.70 5.90 0.45
    via1 5.64 0.45
    rect m2 5.49 0.30 7.06 0.60
    via2 6.91 0.45

    # M6a | M4a M3a M3b M4b | M6b, 6 um fingers
    set y_row 4.40
    row p 1.07 $y_row {{cl 0.34 6.0} {g 0.30 6.0} {cr 0.34 6.0}}
    row p 2.26 $y_row {
        {cl 0.34 6.0} {g 0.30 6.0} {c 0.38 6.0} {g 0.30 6.0} {c 0.38 6.0}
        {g 0.30 6.0} {c 0.38 6.0} {g 0.30 6.0} {cr 0.34 6.0}
    }
    row p 5.49 $y_row {{cl 0.34 6.0} {g 0.30 6.0} {cr 0.34 6.0}}
    set row_top [expr {$y_row + 3.0}]

    # sources to the tie, OUT at both ends to the OUT bus below the row
    foreach x {1.90 3.09 4.45 5.64} {
        rect m1 [expr {$x - 0.13}] 0.32 [expr {$x + 0.13}] [expr {$row_top - 0.07}]
    }
    foreach x {1.22 6.32} {
        rect m1 [expr {$x - 0.13}] 0.85 [expr {$x + 0.13}] [expr {$row_top - 0.07}]
        via1 $x 1.00
    }
    rect m2 1.07 0.85 6.47 1.15
    via2 6.32 1.00

    # mirror gates on D, joined above the row
    foreach x {2.60 3.28 3.96 4.64} {
        rect poly $x $row_top [expr {$x + 0.30}] 8.15
    }
    rect poly 2.60 7.85 4.94 8.15
    polycontact 3.77 8.00

    # M6 gates on X, each tied across to the X drain beside it
    rect poly 1.41 $row_top 1.71 8.15
    rect poly 1.41 7.85 2.05 8.15
    polycontact 1.90 8.00
    rect poly 5.83 $row_top 6.13 8.15
    rect poly 5.49 7.85 6.13 8.15
    polycontact 5.64 8.00
    foreach x {2.41 5.13} {
        rect m1 [expr {$x - 0.13}] [expr {$y_row - 2.93}] [expr {$x + 0.13}] 8.13
    }
    rect m1 1.77 7.87 3.39 8.13
    rect m1 4.15 7.87 6.53 8.13
    viastack 2.41 8.00
    viastack 5.13 8.00

    # D drain up to the clamp row
    rect m1 3.64 [expr {$y_row - 2.93}] 3.90 9.40

    # xpd: X | PDN | VDD
    row p 6.25 8.00 {{cl 0.34 0.3} {g 0.13 0.3} {cr 0.34 0.3}}
    viastack 6.91 8.00
    rect poly 6.59 8.15 6.72 8.60
    polycontact 6.655 8.60
    via1 6.655 8.60
    rect m2 0.05 8.45 6.805 8.75

    # xcp, xbalp in three 0.5 um fingers, xrstp on its own island:
    # X | VCH | D | BALB | X | BALB | D | BALB | X    VTR | BALB | OUT
    set y_pclamp 9.40
    row p 3.11 $y_pclamp {
        {cl 0.34 1.0} {g 0.13 1.0} {c 0.38 1.0} {d 0.07 0.5} {g 0.13 0.5} {c 0.38 0.5}
        {g 0.13 0.5} {c 0.38 0.5} {g 0.13 0.5} {cr 0.34 0.5}
    }
    row p 5.80 $y_pclamp {{cl 0.34 1.0} {g 0.13 1.0} {cr 0.34 1.0}}
    foreach x {3.26 4.35 5.37} {
        rect m1 [expr {$x - 0.13}] 7.87 [expr {$x + 0.13}] [expr {$y_pclamp + 0.33}]
    }
    viastack 3.77 $y_pclamp
    via1 4.86 $y_pclamp
    rect m2 3.62 [expr {$y_pclamp - 0.15}] 5.01 [expr {$y_pclamp + 0.15}]
    via1 6.46 $y_pclamp
    rect m2 6.17 [expr {$y_pclamp - 0.20}] 6.61 [expr {$y_pclamp + 0.20}]
    via2 6.32 $y_pclamp
    rect poly 3.45 9.90 3.58 10.30
    polycontact 3.515 10.30
    rect m1 0.05 10.17 3.645 10.43
    rect poly 4.03 10.08 6.27 10.38
    foreach x {4.54 5.05 6.14} {
        rect poly $x 9.83 [expr {$x + 0.13}] 10.38
    }
    rect poly 4.03 9.83 4.16 10.85
    polycontact 4.095 10.85
    rect m1 0.05 10.72 4.225 10.98

    # ---- NMOS: xcn, xbaln and xrstn ------------------------------------------
    # X | VCL | D | BAL | X | BAL | D | BAL | X    VTR | BAL | OUT
    set y_nclamp 11.90
    row n 3.08 $y_nclamp {
        {cl 0.34 0.5} {g 0.13 0.5} {d 0.07 0.5} {cl 0.34 1.0} {g 0.13 1.0} {c 0.38 1.0}
        {g 0.13 1.0} {c 0.38 1.0} {g 0.13 1.0} {cr 0.34 1.0}
    }
    row n 5.80 $y_nclamp {{cl 0.34 1.0} {g 0.13 1.0} {cr 0.34 1.0}}
    viastack 3.77 $y_nclamp
    via1 3.23 $y_nclamp
    rect m2 2.26 [expr {$y_nclamp - 0.15}] 3.38 [expr {$y_nclamp + 0.15}]
    via2 2.41 $y_nclamp

    # X on the lower track and D on the upper one, both on Metal2 over the fingers
    set y_x [expr {$y_nclamp - 0.30}]
    set y_d [expr {$y_nclamp + 0.30}]
    via1 4.28 $y_x
    via1 5.30 $y_x
    rect m2 4.13 [expr {$y_x - 0.15}] 5.45 [expr {$y_x + 0.15}]
    via2 5.13 $y_x
    via1 4.79 $y_d
    rect m2 3.62 [expr {$y_d - 0.15}] 4.94 [expr {$y_d + 0.15}]
    via1 6.46 $y_nclamp
    rect m2 6.17 [expr {$y_nclamp - 0.20}] 6.61 [expr {$y_nclamp + 0.20}]
    via2 6.32 $y_nclamp
    rect poly 3.42 12.15 3.55 12.95
    polycontact 3.485 12.95
    rect m1 0.05 12.82 3.615 13.08
    rect poly 3.96 12.58 6.27 12.88
    foreach x {4.47 4.98 6.14} {
        rect poly $x 12.40 [expr {$x + 0.13}] 12.88
    }
    rect poly 3.96 12.40 4.09 13.55
    polycontact 4.025 13.55
    rect m1 0.05 13.42 4.155 13.68
    rect psd 7.22 11.40 7.57 12.40
    contactcolumn psc 7.42 11.40 12.40
    viastack 7.42 $y_nclamp

    # VTR of both reset devices to its lane
    rect m1 5.82 [expr {$y_pclamp - 0.33}] 6.08 14.23
    rect m1 0.05 13.97 6.08 14.23

    # ---- tail M5 (4 units) on VBN, sink M7 (2 units) on VBS -----------------
    # VSS T VSS T VSS OUT VSS
    set y_tail 16.10
    row n 0.98 $y_tail {
        {cl 0.34 1.1} {g 0.50 1.1} {c 0.38 1.1} {g 0.50 1.1} {c 0.38 1.1} {g 0.50 1.1}
        {c 0.38 1.1} {g 0.50 1.1} {c 0.38 1.1} {g 0.50 1.1} {c 0.38 1.1} {g 0.50 1.1}
        {cr 0.34 1.1}
    }
    foreach x {1.32 2.20 3.08 3.96 4.84 5.72} {
        rect poly $x 15.05 [expr {$x + 0.50}] 15.55
    }
    rect poly 0.85 15.05 4.46 15.35
    polycontact 1.00 15.20
    rect m1 0.05 15.07 1.13 15.33
    rect poly 4.84 15.05 6.22 15.35
    rect poly 5.47 14.65 5.60 15.05
    polycontact 5.535 14.65
    rect m1 0.05 14.52 5.665 14.78
    foreach x {1.13 2.89 4.65 6.41} { via1 $x 15.85 }
    rect m2 0.10 15.70 7.57 16.00
    via2 0.25 15.85
    rect psd 7.22 15.55 7.57 16.65
    contactcolumn psc 7.42 15.55 16.65
    via1 7.42 15.85
    via2 7.42 15.85
    via1 5.53 16.40
    rect m2 5.38 16.25 6.47 16.55
    via2 6.32 16.40

    # ---- channel: T, X and D buses -----------------------------------------
    foreach x {2.01 3.77} {
        rect m1 [expr {$x - 0.13}] 16.50 [expr {$x + 0.13}] 17.43
    }
    rect m1 1.88 17.17 2.60 17.43
    via1 2.47 17.30
    via1 3.77 17.30
    via1 5.07 17.30
    rect m2 2.32 17.15 5.22 17.45
    via1 3.77 17.85
    via2 2.41 17.85
    via2 5.13 17.85
    rect m2 2.26 17.70 5.28 18.00
    via1 1.17 18.40
    via1 6.37 18.40
    via2 3.77 18.40
    rect m2 1.02 18.25 6.52 18.55

    # ---- input units ---------------------------------------------------------
    set row0 19.70
    lassign [unit_rows $row0] ys xs
    lassign [unit_wiring $ys $xs] lane_inp lane_inn enables
    set top_row [lindex $ys end]

    # strips down into the channel
    foreach x {1.17 6.37} { rect m1 [expr {$x - 0.13}] 18.25 [expr {$x + 0.13}] $row0 }
    foreach x {2.47 5.07} { rect m1 [expr {$x - 0.13}] 17.17 [expr {$x + 0.13}] $row0 }
    rect m1 3.64 17.70 3.90 $row0

    # dummies to VSS, VDD lane to its Metal3
    viastack 0.25 [expr {$row0 - 0.635}]
    rect m3 0.10 15.85 0.40 [expr {$row0 - 0.635}]
    viastack 7.42 [expr {$row0 - 0.635}]
    via2 6.91 [expr {$row0 - 0.635}]

    # ---- Metal3 verticals ------------------------------------------------------
    set comp_h [expr {$lane_inn + 0.60}]
    rect m3 2.26 8.00 2.56 17.85
    rect m3 4.98 8.00 5.28 17.85
    rect m3 3.62 9.40 3.92 18.40
    rect m3 6.17 1.00 6.47 16.40
    rect m3 6.76 0.45 7.06 [expr {$row0 - 0.635}]
    rect m3 7.27 11.90 7.57 [expr {$comp_h - 0.05}]

    # ---- ports -----------------------------------------------------------------
    set pins [list \
        INP  m2 0.55 [expr {$lane_inp - 0.15}] 0.95 [expr {$lane_inp + 0.15}] \
        INN  m1 2.05 [expr {$lane_inn - 0.13}] 2.45 [expr {$lane_inn + 0.13}] \
        OUT  m2 1.07 0.85 1.50 1.15 \
        BAL  m1 0.05 13.42 0.50 13.68 \
        BALB m1 0.05 10.72 0.50 10.98 \
        VBN  m1 0.05 15.07 0.50 15.33 \
        VCL  m1 0.05 12.82 0.50 13.08 \
        VCH  m1 0.05 10.17 0.50 10.43 \
        VBS  m1 0.05 14.52 0.50 14.78 \
        VTR  m1 0.05 13.97 0.50 14.23 \
        PDN  m2 0.05 8.45 0.50 8.75]
    foreach group {E1A E1B E1C E2A E2B E2C} {
        set y [lindex [dict get $enables $group] 0]
        lappend pins $group m2 0.05 [expr {$y - 0.15}] 0.50 [expr {$y + 0.15}]
    }
    lappend pins VDD m2 6.50 0.30 7.06 0.60 VSS m2 6.60 15.70 7.20 16.00
    set index 1
    foreach {name layer x1 y1 x2 y2} $pins {
        pin $name $layer $x1 $y1 $x2 $y2 $index
        incr index
    }
    save lcm_comp
    return [list $comp_h $lane_inp $lane_inn $pins]
}
