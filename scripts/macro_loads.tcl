# ==============================================================================
# macro_loads.tcl  wire loads that benches take from the macro
# ==============================================================================
# Sourced by the bench generators, which set root first. The macro netlist
# (scripts/gen_macro.tcl) is the one place where wire loads are estimated;
# a bench that stands in for part of the macro takes its loads from there.

# Value in fF of the macro's wire load on a net (cw_<net> in the macro)
proc macro_load_ff {net} {
    global root
    set path [file join $root macro lugcellmargin.spice]
    if {[catch {open $path} handle]} { error "no macro netlist $path: run gen_macro.tcl first" }
    set text [read $handle]
    close $handle
    set pattern [format {^cw_%s\s+\S+\s+VSS\s+([0-9.]+)f\s} [string tolower $net]]
    if {![regexp -line -nocase $pattern $text -> value]} {
        error "$path has no cw_[string tolower $net] line"
    }
    return $value
}

# VSA wire load as the macro netlist writes it, so that every bench carries one value
proc macro_vsa_load {} {
    return [macro_line_load vsa]
}

# Wire load of a line as the macro netlist writes it, for a bench that
# stands in for the macro's slices (the slice itself holds no wire)
proc macro_line_load {net} {
    return "[macro_load_ff $net]f"
}

# Identical columns stand in as one copy whose current on every shared line
# is drawn `copies` times: the copy reaches each line through a 0 V source,
# and a current-controlled source draws `copies - 1` times that current from
# the line. At a process corner the copies are identical, so the lines see
# exactly the load of all of them. With mismatch they share one draw.
# The copy's side of a line is r_<line>.
proc replica_taps {nets copies} {
    set text ""
    foreach net $nets {
        append text [format "vr_%-7s %-7s r_%-7s 0\n" $net $net $net]
        append text [format "fr_%-7s %-7s 0 vr_%-7s %d\n" $net $net $net [expr {$copies - 1}]]
    }
    return $text
}
