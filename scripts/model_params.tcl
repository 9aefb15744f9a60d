#!/usr/bin/env tclsh
# ==============================================================================
# model_params.tcl  the timed model's shipped parameter sets
# ==============================================================================
# collect DIR   model/parameters.tsv from the model bench's run at the five
#               corners, DIR being that run's spec/model folder
# write         the corner files, the model's defaults and the datasheet's
#               table from model/parameters.tsv

set root [file dirname [file dirname [file normalize [info script]]]]

set corners    {tt ss_cold ff_hot sf_hot fs_hot}
set parameters {T_WL_NS I_CELL_UA C_BL_FF THR_C0_MV THR_C1_P0_MV THR_C1_P1_MV
                THR_C2_P0_MV THR_C2_P1_MV THR_C3_P0_MV THR_C3_P1_MV T_COMP_NS
                T_RECOVER_NS T_CAPTURE_NS T_CQ_NS}
set figures    {model_access_ns transistor_access_ns error_pct}

set table_file [file join $root model parameters.tsv]

proc fail {message} {
    puts stderr "model_params: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path r} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

proc spill {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# ------------------------------------------------------------------------------
# Collect
# ------------------------------------------------------------------------------
# Each corner's command.log holds the bench's "name = value" lines; every
# name the table needs must be there once, as a number.
proc collect {dir} {
    global corners parameters figures table_file root
    set rows [concat $parameters $figures]
    foreach corner $corners {
        set text [slurp [file join $dir $corner command.log]]
        foreach row $rows {
            set name [string tolower $row]
            set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
            if {[llength $found] != 2} { fail "$corner: [expr {[llength $found] / 2}] lines of $name" }
            set value [lindex $found 1]
            if {![string is double -strict $value]} { fail "$corner: $name is not a number: $value" }
            dict set table $row $corner $value
        }
    }

    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} { fail "no commit: $commit" }
    set text "# model/parameters.tsv  the timed model's parameters at each corner\n"
    append text "# typed out by scripts/model_params.tcl collect from the model bench's run\n"
    append text "# at commit $commit, extracted leaves and schematic periphery\n"
    append text "name\t[join $corners \t]\n"
    foreach row $rows {
        set line [list $row]
        foreach corner $corners { lappend line [dict get $table $row $corner] }
        append text "[join $line \t]\n"
    }
    spill $table_file $text
}

# ------------------------------------------------------------------------------
# Read the table
# ------------------------------------------------------------------------------
proc read_table {} {
    global corners parameters figures table_file
    set commit ""
    set heading ""
    foreach line [split [string trimright [slurp $table_file]] \n] {
        if {[regexp {^# at commit (\S+),} $line -> commit]} { continue }
        if {[string match #* $line]} { continue }
        set fields [split $line \t]
        if {$heading eq ""} {
            if {$fields ne [concat name $corners]} { fail "heading '$line' is not name and the five corners" }
            set heading $fields
            continue
        }
        if {[llength $fields] != [llength $heading]} { fail "row '$line' does not have [llength $heading] fields" }
        set row [lindex $fields 0]
        foreach corner $corners value [lrange $fields 1 end] {
            if {![string is double -strict $value]} { fail "$row at $corner is not a number: $value" }
            dict set table $row $corner $value
        }
    }
    if {$commit eq ""} { fail "no commit line in $table_file" }
    foreach row [concat $parameters $figures] {
        if {![info exists table] || ![dict exists $table $row]} { fail "no row $row in $table_file" }
    }
    dict set table commit $commit
    return $table
}

# ------------------------------------------------------------------------------
# Write
# ------------------------------------------------------------------------------
proc corner_files {table} {
    global corners parameters root
    foreach corner $corners {
        set text "// ==============================================================================\n"
        append text "// $corner.svh  model parameters at $corner\n"
        append text "// ==============================================================================\n"
        append text "// Typed out by scripts/model_params.tcl from model/parameters.tsv.\n"
        set items {}
        foreach name $parameters {
            lappend items "    .$name\([dict get $table $name $corner]\)"
        }
        append text "[join $items ,\n]\n"
        spill [file join $root model corners $corner.svh] $text
    }
}

# The tt column replaces the default of each characterised parameter.
proc model_defaults {table} {
    global parameters root
    set path [file join $root model lugcellmargin.sv]
    set text [slurp $path]
    foreach name $parameters {
        set pattern "(\n    parameter real $name +=) +\[^,\n\]+"
        if {[regexp -all $pattern $text] != 1} { fail "no single default of $name in $path" }
        set value [dict get $table $name tt]
        regsub $pattern $text "\\1 [string map {& \\&} $value]" text
    }
    spill $path $text
}

proc cell {value digits} {
    format %.${digits}f $value
}

# Rows of the datasheet's table: label, row of the table, digits
set datasheet_rows {
    {T_WL_NS                 T_WL_NS              3}
    {I_CELL_UA               I_CELL_UA            1}
    {C_BL_FF                 C_BL_FF              1}
    {THR_C0_MV               THR_C0_MV            2}
    {THR_C1_P0_MV            THR_C1_P0_MV         1}
    {THR_C1_P1_MV            THR_C1_P1_MV         1}
    {THR_C2_P0_MV            THR_C2_P0_MV         1}
    {THR_C2_P1_MV            THR_C2_P1_MV         1}
    {THR_C3_P0_MV            THR_C3_P0_MV         1}
    {THR_C3_P1_MV            THR_C3_P1_MV         1}
    {T_COMP_NS               T_COMP_NS            3}
    {T_RECOVER_NS            T_RECOVER_NS         3}
    {T_CAPTURE_NS            T_CAPTURE_NS         3}
    {T_CQ_NS                 T_CQ_NS              3}
    {"model access, ns"      model_access_ns      3}
    {"transistors, ns"       transistor_access_ns 3}
    {"error, %"              error_pct            1}
}

proc datasheet_table {table} {
    global corners datasheet_rows
    set rule "================  [join [lrepeat [llength $corners] =======] {  }]"
    set lines [list \
        "The table gives the parameters that ship, from the model bench's run at the" \
        "five corners at commit [dict get $table commit] (make model-params, extracted leaves," \
        "schematic periphery), with the model's access time and the transistors'" \
        "from the same run." \
        "" $rule]
    set heading [format %-16s Parameter]
    foreach corner $corners { append heading "  [format %-7s $corner]" }
    lappend lines [string trimright $heading] $rule
    foreach entry $datasheet_rows {
        lassign $entry label row digits
        set line [format %-16s $label]
        foreach corner $corners {
            append line "  [format %-7s [cell [dict get $table $row $corner] $digits]]"
        }
        lappend lines [string trimright $line]
    }
    lappend lines $rule
    return [join $lines \n]
}

set begin_marker ".. typed out by scripts/model_params.tcl from model/parameters.tsv"
set end_marker   ".. end of the typed-out table"

proc datasheet {table} {
    global root begin_marker end_marker
    set path [file join $root doc datasheet.rst]
    set text [slurp $path]
    set begin [string first $begin_marker $text]
    set end [string first $end_marker $text]
    if {$begin < 0 || $end < $begin || [string first $begin_marker $text [expr {$begin + 1}]] >= 0} {
        fail "no single pair of table markers in $path"
    }
    set block "$begin_marker\n\n[datasheet_table $table]\n\n"
    spill $path [string replace $text $begin [expr {$end - 1}] $block]
}

# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------
switch -- [lindex $argv 0] {
    collect {
        if {[llength $argv] != 2} { fail "usage: model_params.tcl collect DIR" }
        collect [lindex $argv 1]
    }
    write {
        if {[llength $argv] != 1} { fail "usage: model_params.tcl write" }
        set table [read_table]
        corner_files $table
        model_defaults $table
        datasheet $table
    }
    default {
        fail "usage: model_params.tcl collect DIR | write"
    }
}
