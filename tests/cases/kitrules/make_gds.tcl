# ==============================================================================
# make_gds.tcl  GDS test layouts from rectangle lists
# ==============================================================================
# A case file holds one statement a line, coordinates in um:
#   cell NAME                 starts a structure (without one, a cell named case)
#   LAYER X1 Y1 X2 Y2         a rectangle on a kit layer named below
#   place NAME X Y            an instance of structure NAME at (X, Y)
# Lines starting with # are comments.

namespace eval kitrules_gds {
    # layer and datatype as listed in the kit's sg13g2.lyp
    variable layers {
        Activ       {1 0}
        Cont        {6 0}
        nSD         {7 0}
        Metal1      {8 0}
        Metal2      {10 0}
        pSD         {14 0}
        Metal3      {30 0}
        NWell       {31 0}
        PWellBlock  {46 21}
        Metal4      {50 0}
        Metal5      {67 0}
        TopMetal1   {126 0}
        TopMetal2   {134 0}
        prBoundary  {189 4}
    }
}

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
proc kitrules_gds::record {type data} {
    set length [expr {4 + [string length $data]}]
    return [binary format Su $length][binary format H4 $type]$data
}

proc kitrules_gds::int2 {args} {
    return [binary format S* $args]
}

proc kitrules_gds::text {value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return $value
}

# GDS excess-64 base-16 real
proc kitrules_gds::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 1 : 0}]
    set mantissa [expr {abs(double($value))}]
    set exponent 64
    while {$mantissa >= 1.0} {
        set mantissa [expr {$mantissa / 16.0}]
        incr exponent
    }
    while {$mantissa < 0.0625} {
        set mantissa [expr {$mantissa * 16.0}]
        incr exponent -1
    }
    set bits [expr {entier(round($mantissa * 2.0**56))}]
    return [binary format W [expr {(($sign << 7 | $exponent) << 56) | $bits}]]
}

proc kitrules_gds::nm {um} {
    return [expr {int(round($um * 1000.0))}]
}

# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------
proc kitrules_gds::write {case_file gds_file {mirror 0}} {
    variable layers
    set channel [open $case_file r]
    set lines [split [read $channel] \n]
    close $channel

    set sign [expr {$mirror ? -1 : 1}]
    set order {}
    set current ""
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index [lindex $fields 0] 0] eq "#"} {
            continue
        }
        set keyword [lindex $fields 0]
        if {$keyword eq "cell"} {
            set current [lindex $fields 1]
            lappend order $current
            set body($current) ""
            continue
        }
        if {$current eq ""} {
            set current case
            lappend order $current
            set body($current) ""
        }
        if {$keyword eq "place"} {
            lassign $fields - name x y
            append body($current) [record 0A00 ""]
            append body($current) [record 1206 [text $name]]
            append body($current) [record 1003 [binary format I2 \
                [list [nm [expr {$sign * $x}]] [nm $y]]]]
            append body($current) [record 1100 ""]
            continue
        }
        if {![dict exists $layers $keyword] || [llength $fields] != 5} {
            error "$case_file: cannot read '$line'"
        }
        lassign [dict get $layers $keyword] layer datatype
        lassign [lrange $fields 1 end] x1 y1 x2 y2
        set x1 [nm [expr {$sign * $x1}]]
        set x2 [nm [expr {$sign * $x2}]]
        set y1 [nm $y1]
        set y2 [nm $y2]
        append body($current) [record 0800 ""]
        append body($current) [record 0D02 [int2 $layer]]
        append body($current) [record 0E02 [int2 $datatype]]
        append body($current) [record 1003 [binary format I10 \
            [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
        append body($current) [record 1100 ""]
    }

    set date [int2 2026 1 1 0 0 0 2026 1 1 0 0 0]
    set stream [record 0002 [int2 600]]
    append stream [record 0102 $date]
    append stream [record 0206 [text kitrules]]
    append stream [record 0305 [real8 0.001][real8 1e-9]]
    foreach name $order {
        append stream [record 0502 $date]
        append stream [record 0606 [text $name]]
        append stream $body($name)
        append stream [record 0700 ""]
    }
    append stream [record 0400 ""]

    set channel [open $gds_file wb]
    puts -nonewline $channel $stream
    close $channel
}
