# ==============================================================================
# draw_slice.tcl  column slice and its leaf cells in Magic
# ==============================================================================
# Run from the project root in Magic's batch mode with the kit's rc file.

set root [pwd]
source $root/scripts/draw_lib.tcl
source $root/scripts/draw_comp.tcl
drc off
snap internal

set gds_dir $root/build/gds
set mag_dir $root/build/layout/mag

# Magic would load and add to an old copy of a cell, so start clean.
file delete -force $mag_dir
file mkdir $gds_dir $mag_dir
cd $mag_dir

# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------
# Pull-downs and access devices sit in the outer NMOS columns, the pull-ups in
# the n-well between them. The two inverter gates are offset by 0.40 um so that
# each one's poly can reach past the other's contact in the gap between the
# PMOS columns, which keeps the cross-coupling in poly and Metal1. Every cell
# carries its own substrate and n-well tie in the band at its top.
set cell_h 2.62

proc draw_bitcell {} {
    global cell_h
    load lcm_bitcell
    box 0 0 0 0

    rect nwell 1.26 -0.31 3.47 $cell_h

    # device columns
    column n 0.70 0.105 {
        {cb 0.34 0.5} {g 0.13 0.5} {c 0.38 0.5} {d 0.47 0.5}
        {d 0.07 0.2} {g 0.13 0.2} {d 0.07 0.2} {ct 0.30 0.3}
    }
    column n 4.03 0.105 {
        {cb 0.735 0.5} {g 0.13 0.5} {c 0.38 0.5} {d 0.075 0.5}
        {d 0.07 0.2} {g 0.13 0.2} {d 0.07 0.2} {ct 0.30 0.3}
    }
    column p 1.72 0 {
        {cb 0.30 0.3} {d 0.07 0.15} {g 0.28 0.15} {d 0.07 0.15} {ct 0.30 0.3}
    }
    column p 3.01 0 {
        {cb 0.695 0.3} {d 0.07 0.15} {g 0.28 0.15} {d 0.07 0.15} {ct 0.30 0.3}
    }

    # gate of the q-side inverter, driven by qb
    rect poly 0.27 0.445 1.30 0.575
    rect poly 1.30 0.37 2.05 0.65
    rect poly 2.05 0.37 2.38 0.50
    polycontact 2.53 0.435

    # gate of the qb-side inverter, driven by q
    rect poly 2.70 0.765 3.30 1.045
    rect poly 3.30 0.84 4.46 0.97
    rect poly 2.24 0.915 2.70 1.045
    polycontact 2.09 0.985

    # wordline
    rect poly 0.05 1.495 4.46 1.625
    polycontact 0.20 1.56
    rect m1 0.0 1.43 0.36 1.69

    # storage nodes
    rect m1 0.57 0.735 2.22 0.895
    rect m1 1.59 0.735 2.22 1.00
    rect m1 2.40 1.13 4.16 1.29
    rect m1 2.40 0.305 2.66 1.29

    # array ground, both pull-down sources, on Metal3 to keep it away from
    # the bitlines
    rect m1 0.08 0.105 0.83 0.405
    via1 0.23 0.255
    rect m1 3.90 0.105 4.65 0.405
    via1 4.50 0.255
    via2 0.23 0.55
    via2 4.50 0.55
    rect m3 0.08 0.40 4.65 0.70

    # pull-up sources
    via1 1.72 0.15
    via1 3.01 0.15
    rect m2 1.57 0 3.16 0.30

    # bitlines
    via1 0.70 1.845
    via1 4.03 1.845

    # substrate ties, one beside each bitline's VSS neighbour
    rect psd 0.05 2.205 0.95 2.505
    contactrow psc 0.05 0.95 2.355
    rect m1 0.20 2.225 1.35 2.485
    via1 1.20 2.355
    rect psd 3.78 2.205 4.70 2.505
    contactrow psc 3.78 4.70 2.355
    rect m1 3.38 2.225 4.50 2.485
    via1 3.53 2.355

    # n-well tie
    rect nsd 1.50 1.80 3.23 2.10
    contactrow nsc 1.50 3.23 1.95
    via1 2.29 1.95

    # vertical lines, continuous from cell to cell
    rect m2 0.60 0 0.80 $cell_h
    rect m2 1.15 0 1.35 $cell_h
    rect m2 2.14 0 2.44 $cell_h
    rect m2 3.38 0 3.58 $cell_h
    rect m2 3.93 0 4.13 $cell_h
    rect m3 0.0 0 0.20 $cell_h
    rect m3 4.60 0 4.80 $cell_h

    pin BL  m2 0.60 1.0 0.80 1.2 1
    pin BLB m2 3.93 1.0 4.13 1.2 2
    pin WL  m1 0.0 1.43 0.36 1.69 3
    pin VDD m2 2.14 1.0 2.44 1.2 4
    pin VSA m2 0.08 0.105 0.38 0.70 5
    pin VSS m2 1.15 1.0 1.35 1.2 6
    save lcm_bitcell
}

# ------------------------------------------------------------------------------
# Precharge and equaliser
# ------------------------------------------------------------------------------
# One PMOS strip on the VPRE well: rail device to BLB, equaliser, rail device
# to BL. The VPRE tie runs beside the strip under the VPRE Metal1 bar.
set pre_h 3.00

proc draw_precharge {} {
    global pre_h
    load lcm_precharge
    box 0 0 0 0

    rect nwell 1.59 0.19 3.64 2.78
    set ys [column p 2.30 0.50 {
        {cb 0.34 0.8} {g 0.13 0.8} {c 0.38 0.8} {d 0.07 0.4} {g 0.13 0.4}
        {d 0.07 0.4} {c 0.38 0.8} {g 0.13 0.8} {ct 0.34 0.8}
    }]
    lassign $ys vpre_low gate_blb blb_y - gate_eq - bl_y gate_bl vpre_high

    # PREB: gates joined on the left
    rect poly 1.55 0.05 1.72 2.13
    rect poly 1.55 1.42 1.92 1.55
    polycontact 1.635 0.20
    rect m1 0.95 0.07 1.765 0.33

    # VPRE bar over the well tie
    rect nsd 3.10 0.50 3.40 2.47
    foreach y {0.65 0.99 1.33 1.67 2.01} { cut nsc 3.25 $y }
    rect m1 3.12 0.52 3.38 2.45
    rect m1 2.50 [expr {$vpre_low - 0.13}] 3.38 [expr {$vpre_low + 0.13}]
    rect m1 2.50 [expr {$vpre_high - 0.13}] 3.38 [expr {$vpre_high + 0.13}]

    # bitlines
    rect m1 0.55 [expr {$bl_y - 0.13}] 2.20 [expr {$bl_y + 0.13}]
    via1 0.70 $bl_y
    via1 2.30 $blb_y
    rect m2 2.15 [expr {$blb_y - 0.15}] 4.13 [expr {$blb_y + 0.15}]
    rect m2 0.60 0 0.80 $pre_h
    rect m2 3.93 0 4.13 $pre_h

    pin BL   m2 0.60 2.40 0.80 2.60 1
    pin BLB  m2 3.93 2.40 4.13 2.60 2
    pin PREB m1 0.95 0.07 1.40 0.33 3
    pin VPRE m1 3.12 1.00 3.38 1.60 4
    save lcm_precharge
}

# ------------------------------------------------------------------------------
# Write driver
# ------------------------------------------------------------------------------
# Two NMOS stacks, enable on the bitline and data on VSS, with no contact on
# the middle node. WEN crosses both stacks.
set wdrv_h 2.20

proc draw_wdrv {} {
    global wdrv_h
    load lcm_wdrv
    box 0 0 0 0

    set y0 0.80
    foreach xc {1.60 3.40} {
        set ys [column n $xc $y0 {
            {cb 0.34 0.7} {g 0.13 0.7} {d 0.18 0.7} {g 0.13 0.7} {ct 0.34 0.7}
        }]
    }
    lassign $ys vss_y data_y - wen_y bit_y

    # gates
    rect poly 0.85 [expr {$data_y - 0.065}] 1.23 [expr {$data_y + 0.065}]
    polycontact 0.70 $data_y
    rect m1 0.45 [expr {$data_y - 0.13}] 0.83 [expr {$data_y + 0.13}]
    rect poly 3.77 [expr {$data_y - 0.065}] 4.15 [expr {$data_y + 0.065}]
    polycontact 4.30 $data_y
    rect m1 4.17 [expr {$data_y - 0.13}] 4.55 [expr {$data_y + 0.13}]
    rect poly 1.95 [expr {$wen_y - 0.065}] 3.05 [expr {$wen_y + 0.065}]
    polycontact 2.50 $wen_y
    rect m1 2.37 [expr {$wen_y - 0.13}] 2.72 [expr {$wen_y + 0.13}]

    # bitlines
    rect m1 0.55 [expr {$bit_y - 0.13}] 1.90 [expr {$bit_y + 0.13}]
    via1 0.70 $bit_y
    rect m1 3.10 [expr {$bit_y - 0.13}] 4.18 [expr {$bit_y + 0.13}]
    via1 4.03 $bit_y

    # VSS: sources, tie below, spine
    rect m1 1.05 [expr {$vss_y - 0.13}] 3.70 [expr {$vss_y + 0.13}]
    via1 1.20 $vss_y
    rect psd 1.25 0.10 3.75 0.40
    contactrow psc 1.25 3.75 0.25
    rect m1 2.37 0.12 2.63 [expr {$vss_y + 0.13}]

    rect m2 0.60 0 0.80 $wdrv_h
    rect m2 3.93 0 4.13 $wdrv_h
    rect m2 1.15 0 1.35 $wdrv_h

    pin BL  m2 0.60 1.60 0.80 1.80 1
    pin BLB m2 3.93 1.60 4.13 1.80 2
    pin WEN m1 2.37 [expr {$wen_y - 0.13}] 2.72 [expr {$wen_y + 0.13}] 3
    pin DL  m1 4.17 [expr {$data_y - 0.13}] 4.55 [expr {$data_y + 0.13}] 4
    pin DLB m1 0.45 [expr {$data_y - 0.13}] 0.83 [expr {$data_y + 0.13}] 5
    pin VSS m2 1.15 1.00 1.35 1.20 6
    save lcm_wdrv
}

# ------------------------------------------------------------------------------
# Column slice
# ------------------------------------------------------------------------------
# From the bottom: comparator, precharge, write driver, then the 16 cells with
# cell 0 nearest the comparator. The write driver fills the 1.8 um of p-well
# that NW.b1 needs between the VPRE well and the array's VDD well.
set words 16

proc place {cell x y} {
    box $x $y $x $y
    getcell $cell child 0 0 parent $x $y
}

proc draw_colslice {comp} {
    global cell_h pre_h wdrv_h words
    lassign $comp comp_h lane_inp lane_inn comp_pins
    load lcm_colslice
    box 0 0 0 0

    set pre_y  $comp_h
    set wdrv_y [expr {$pre_y + $pre_h}]
    set array_y [expr {$wdrv_y + $wdrv_h + 0.50}]
    set top [expr {$array_y + $words * $cell_h}]

    place lcm_comp 0 0
    place lcm_precharge 0 $pre_y
    place lcm_wdrv 0 $wdrv_y
    for {set w 0} {$w < $words} {incr w} {
        place lcm_bitcell 0 [expr {$array_y + $w * $cell_h}]
    }

    # bitlines down to the comparator's inputs, VSS spine down to its Metal3
    rect m2 0.60 [expr {$lane_inp - 0.15}] 0.80 $top
    rect m2 3.93 $lane_inn 4.13 $top
    via1 4.03 $lane_inn
    set link [expr {$comp_h - 0.20}]
    rect m2 1.15 [expr {$link - 0.15}] 1.35 $top
    via2 1.20 $link
    rect m3 1.05 [expr {$link - 0.15}] 7.57 [expr {$link + 0.15}]

    # ports
    set index 1
    for {set w 0} {$w < $words} {incr w} {
        set y [expr {$array_y + $w * $cell_h}]
        rect m1 0.0 [expr {$y + 1.43}] 0.36 [expr {$y + 1.69}]
        pin WL$w m1 0.0 [expr {$y + 1.43}] 0.36 [expr {$y + 1.69}] $index
        incr index
    }
    rect m1 0.95 [expr {$pre_y + 0.07}] 1.40 [expr {$pre_y + 0.33}]
    pin PREB m1 0.95 [expr {$pre_y + 0.07}] 1.40 [expr {$pre_y + 0.33}] $index; incr index
    set wen_y [expr {$wdrv_y + 0.80 + 0.34 + 0.13 + 0.18 + 0.065}]
    set data_y [expr {$wdrv_y + 0.80 + 0.34 + 0.065}]
    rect m1 2.37 [expr {$wen_y - 0.13}] 2.72 [expr {$wen_y + 0.13}]
    pin WEN m1 2.37 [expr {$wen_y - 0.13}] 2.72 [expr {$wen_y + 0.13}] $index; incr index
    rect m1 4.17 [expr {$data_y - 0.13}] 4.55 [expr {$data_y + 0.13}]
    pin DL m1 4.17 [expr {$data_y - 0.13}] 4.55 [expr {$data_y + 0.13}] $index; incr index
    rect m1 0.45 [expr {$data_y - 0.13}] 0.83 [expr {$data_y + 0.13}]
    pin DLB m1 0.45 [expr {$data_y - 0.13}] 0.83 [expr {$data_y + 0.13}] $index; incr index
    # the comparator's own pins, with OUT and VDD renamed for the slice; its
    # inputs are the bitlines and its VSS is joined to the spine
    foreach {name layer x1 y1 x2 y2} $comp_pins {
        if {$name in {INP INN VSS}} { continue }
        set name [string map {OUT COUT VDD VDDP} $name]
        rect $layer $x1 $y1 $x2 $y2
        pin $name $layer $x1 $y1 $x2 $y2 $index; incr index
    }
    set y [expr {$array_y + 1.0}]
    rect m2 2.14 $y 2.44 [expr {$y + 0.2}]
    pin VDD m2 2.14 $y 2.44 [expr {$y + 0.2}] $index; incr index
    rect m2 0.08 [expr {$array_y + 0.105}] 0.38 [expr {$array_y + 0.70}]
    pin VSA m2 0.08 [expr {$array_y + 0.105}] 0.38 [expr {$array_y + 0.70}] $index; incr index
    pin VSS m2 1.15 $y 1.35 [expr {$y + 0.2}] $index; incr index
    rect m1 3.12 [expr {$pre_y + 1.00}] 3.38 [expr {$pre_y + 1.60}]
    pin VPRE m1 3.12 [expr {$pre_y + 1.00}] 3.38 [expr {$pre_y + 1.60}] $index; incr index
    save lcm_colslice
}

draw_bitcell
draw_precharge
draw_wdrv
set comp [draw_comp]
draw_colslice $comp
set cells {lcm_bitcell lcm_precharge lcm_wdrv lcm_comp lcm_colslice}
foreach cell $cells {
    load $cell
    gds write $gds_dir/$cell.gds
}
quit -noprompt
