# ==============================================================================
# macro_loads.tcl  wire loads that benches take from the macro
# ==============================================================================
# Sourced by the bench generators, which set root first.

# VSA wire load, taken from the macro netlist so that every bench carries one value
proc macro_vsa_load {} {
    global root
    set path [file join $root macro lugcellmargin.spice]
    if {[catch {open $path} handle]} { error "no macro netlist $path: run gen_macro.tcl first" }
    set text [read $handle]
    close $handle
    if {![regexp -line {^cw_vsa\s+vsa\s+VSS\s+(\S+)} $text -> value]} {
        error "$path has no cw_vsa line"
    }
    return $value
}
