# ==============================================================================
# screen_phase.tcl  the datasheet's screen high phase
# ==============================================================================
# The phase is chosen by supply and temperature, which a tester knows, and
# not by process: {lowest supply, lowest temperature, phase in s}, first
# match.
set screen_phases {
    {1.26 -100 1.7e-9}
    {1.14 -100 2.2e-9}
    {0    50   3.0e-9}
    {0    -100 3.5e-9}
}

proc screen_phase {vdd temp} {
    foreach entry $::screen_phases {
        lassign $entry supply temperature phase
        if {$vdd > $supply && $temp > $temperature} { return $phase }
    }
    error "no screen high phase for $vdd V and $temp C"
}
