# ==============================================================================
# draw_lib.tcl  shape helpers for the slice drawing scripts
# ==============================================================================
# Coordinates are in um (the kit's rc file sets microns). Contact cuts are
# painted at 0.16 um, via1 and via2 at 0.20 um.

# Sums of decimal sizes carry float noise, so corners go to Magic rounded.
proc rect {layer x1 y1 x2 y2} {
    box [format %.4f $x1] [format %.4f $y1] [format %.4f $x2] [format %.4f $y2]
    paint $layer
}

proc cut {type cx cy} {
    rect $type [expr {$cx - 0.08}] [expr {$cy - 0.08}] [expr {$cx + 0.08}] [expr {$cy + 0.08}]
}

# contact with its Metal1 pad, 0.05 around the cut
proc contact {type cx cy} {
    rect m1 [expr {$cx - 0.13}] [expr {$cy - 0.13}] [expr {$cx + 0.13}] [expr {$cy + 0.13}]
    cut $type $cx $cy
}

# poly contact with its poly and Metal1 pads
proc polycontact {cx cy} {
    rect poly [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
    contact pc $cx $cy
}

proc via1 {cx cy} {
    rect m1 [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
    rect m2 [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
    rect via1 [expr {$cx - 0.10}] [expr {$cy - 0.10}] [expr {$cx + 0.10}] [expr {$cy + 0.10}]
}

proc via2 {cx cy} {
    rect m2 [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
    rect m3 [expr {$cx - 0.15}] [expr {$cy - 0.15}] [expr {$cx + 0.15}] [expr {$cy + 0.15}]
    rect via2 [expr {$cx - 0.10}] [expr {$cy - 0.10}] [expr {$cx + 0.10}] [expr {$cy + 0.10}]
}

# via1 and via2 stacked; the Metal2 between them is stretched to its
# minimum area along y
proc viastack {cx cy} {
    via1 $cx $cy
    via2 $cx $cy
    rect m2 [expr {$cx - 0.15}] [expr {$cy - 0.24}] [expr {$cx + 0.15}] [expr {$cy + 0.24}]
}

# a row of contacts across x1..x2 at height cy, joined by one Metal1 strip
proc contactrow {type x1 x2 cy} {
    set count [expr {int(floor(($x2 - $x1 - 0.30) / 0.34 + 1e-6)) + 1}]
    if {$count < 1} { set count 1 }
    set span [expr {0.16 + ($count - 1) * 0.34}]
    set start [expr {($x1 + $x2 - $span) / 2.0 + 0.08}]
    set left [expr {$start - 0.13}]
    set right [expr {$start + ($count - 1) * 0.34 + 0.13}]
    rect m1 $left [expr {$cy - 0.13}] $right [expr {$cy + 0.13}]
    for {set i 0} {$i < $count} {incr i} {
        cut $type [expr {$start + $i * 0.34}] $cy
    }
    return [list $left $right]
}

# ------------------------------------------------------------------------------
# Device column
# ------------------------------------------------------------------------------
# A vertical strip of diffusion, centred on xc and built upwards from y0, with
# horizontal gates. Each piece is one of
#   {c H W}    contact segment of height H and width W, contacts centred
#   {cb H W}   the same with the contacts 0.07 above its bottom edge
#   {ct H W}   the same with the contacts 0.07 below its top edge
#   {d H W}    plain diffusion
#   {g L W}    gate of length L and width W, poly 0.18 past each side
# and the list of the centre heights of the pieces comes back. Narrow gates
# next to wider contact segments need a 0.07 {d} neck, because field poly must
# keep 0.07 from Activ.
proc column {kind xc y0 pieces} {
    if {$kind eq "n"} {
        set diff ndiff; set cont ndc
    } else {
        set diff pdiff; set cont pdc
    }
    set y $y0
    set centres {}
    foreach piece $pieces {
        lassign $piece type height width
        set x1 [expr {$xc - $width / 2.0}]
        set x2 [expr {$xc + $width / 2.0}]
        set top [expr {$y + $height}]
        rect $diff $x1 $y $x2 $top
        switch $type {
            c  { set cy [expr {($y + $top) / 2.0}] }
            cb { set cy [expr {$y + 0.15}] }
            ct { set cy [expr {$top - 0.15}] }
            g  { set cy [expr {($y + $top) / 2.0}] }
            d  { set cy [expr {($y + $top) / 2.0}] }
        }
        if {$type in {c cb ct}} {
            contactrow $cont $x1 $x2 $cy
        }
        if {$type eq "g"} {
            rect poly [expr {$x1 - 0.18}] $y [expr {$x2 + 0.18}] $top
        }
        lappend centres $cy
        set y $top
    }
    return $centres
}

# a column of contacts across y1..y2 at x cx, joined by one Metal1 strip
proc contactcolumn {type cx y1 y2} {
    set count [expr {int(floor(($y2 - $y1 - 0.30) / 0.34 + 1e-6)) + 1}]
    if {$count < 1} { set count 1 }
    set span [expr {0.16 + ($count - 1) * 0.34}]
    set start [expr {($y1 + $y2 - $span) / 2.0 + 0.08}]
    set bottom [expr {$start - 0.13}]
    set top [expr {$start + ($count - 1) * 0.34 + 0.13}]
    rect m1 [expr {$cx - 0.13}] $bottom [expr {$cx + 0.13}] $top
    for {set i 0} {$i < $count} {incr i} {
        cut $type $cx [expr {$start + $i * 0.34}]
    }
    return [list $bottom $top]
}

# ------------------------------------------------------------------------------
# Device row
# ------------------------------------------------------------------------------
# The same as a column turned on its side: diffusion along x from x0, centred
# on yc, with vertical gates. The pieces are {c L W}, {cl L W} (contacts 0.07
# from the left edge), {cr L W}, {d L W} and {g L W}, and the list of the
# centre x of each piece comes back.
proc row {kind x0 yc pieces} {
    if {$kind eq "n"} {
        set diff ndiff; set cont ndc
    } else {
        set diff pdiff; set cont pdc
    }
    set x $x0
    set centres {}
    foreach piece $pieces {
        lassign $piece type length width
        set y1 [expr {$yc - $width / 2.0}]
        set y2 [expr {$yc + $width / 2.0}]
        set right [expr {$x + $length}]
        rect $diff $x $y1 $right $y2
        switch $type {
            cl      { set cx [expr {$x + 0.15}] }
            cr      { set cx [expr {$right - 0.15}] }
            default { set cx [expr {($x + $right) / 2.0}] }
        }
        if {$type in {c cl cr}} {
            contactcolumn $cont $cx $y1 $y2
        }
        if {$type eq "g"} {
            rect poly $x [expr {$y1 - 0.18}] $right [expr {$y2 + 0.18}]
        }
        lappend centres $cx
        set x $right
    }
    return $centres
}

# ------------------------------------------------------------------------------
# Labels
# ------------------------------------------------------------------------------
proc pin {name layer x1 y1 x2 y2 index} {
    box [format %.4f $x1] [format %.4f $y1] [format %.4f $x2] [format %.4f $y2]
    label $name c $layer
    port make $index
}
