#!/usr/bin/env tclsh
# ==============================================================================
# model_bench.tcl  characterises the macro's model and compares its access
# ==============================================================================
# Run by signoff at each corner (bench model) from the project's root.
# tests/test_model_bench.tcl runs two of its steps alone:
#   tclsh scripts/model_bench.tcl access DIR       the model's access search
#                                                  with DIR/model_params.svh
#   tclsh scripts/model_bench.tcl figures LOG N..  figures N of a deck's log
#   tclsh scripts/model_bench.tcl stale A B        parameters of file A stale
#                                                  against those of file B

set root [pwd]

proc fail {message} {
    puts stderr "model_bench: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Decks at the corner
# ------------------------------------------------------------------------------
# A deck is the bench's own, behind the corner's header, the extracted leaves,
# the kit's cells and the slice. Its includes are made absolute, and the
# corner's supplies and the given parameters close it, so they override the
# deck's own defaults.
proc include_path {line deck_dir} {
    global root
    set name [string trim [lindex [split $line] 1] {"}]
    foreach base [list $deck_dir $root] {
        set path [file normalize [file join $base $name]]
        if {[file readable $path]} { return $path }
    }
    fail "cannot find the include $name"
}

proc run_deck {bench params} {
    global root dir env stdcells
    set source [file join $root benches $bench.sp]
    if {![file readable $source]} { fail "cannot read $source" }
    set handle [open $source r]
    set lines [split [string trimright [read $handle]] \n]
    close $handle

    set deck [list [lindex $lines 0]]
    lappend deck ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)" \
        ".include $stdcells" ".include [file join $root macro lcm_colslice.spice]"
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} { continue }
        if {[regexp -nocase {^\s*\.include\s} $line]} {
            if {[string match *lcm_colslice.spice* $line]} { continue }
            set line ".include [include_path $line [file dirname $source]]"
        }
        lappend deck $line
    }
    lappend deck ".param vdd=$env(SIGNOFF_VDD) vpre=$env(SIGNOFF_VPRE)"
    dict for {name value} $params { lappend deck ".param $name=$value" }
    lappend deck ".end"

    set path [file join $dir $bench.sp]
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle

    set log [file join $dir $bench.log]
    set start [clock milliseconds]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b '$path' > '$log' 2>&1"} message]} {
        fail "$bench: ngspice stopped ($message), see $log"
    }
    puts "deck $bench: [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    return [figures $bench $log]
}

# Figures are the deck's "name = value" lines, and an error line voids the
# run, except the failed measures that a deck's own method allows for (the
# access search's, as the access bench lists them in may_fail). A figure
# that a later step needs must be there and be a number.
set may_fail {access {t_dec_0 t_dec_1 t_master_0 t_master_1}}

proc figures {bench log} {
    global may_fail
    set allowed [expr {[dict exists $may_fail $bench] ? [dict get $may_fail $bench] : {}}]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^Error: measure\s+(\S+)\s} $line -> measure] && $measure in $allowed} { continue }
        if {[regexp {^\s*(Error|ERROR|error:|FATAL)} $line]} { fail "$bench: $line" }
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc need {figures bench names} {
    foreach name $names {
        if {![dict exists $figures $name]} { fail "$bench printed no $name" }
        set value [dict get $figures $name]
        if {![string is double -strict $value]} { fail "$bench: $name is not a number: $value" }
    }
}

# ------------------------------------------------------------------------------
# The model's access time in Icarus
# ------------------------------------------------------------------------------
# benches/model_access_tb.sv takes the parameters from DIR/model_params.svh
# and searches the shortest high phase as the access bench does.
proc model_access {dir} {
    global root
    if {![file readable [file join $dir model_params.svh]]} { fail "no model_params.svh in $dir" }
    set binary [file join $dir model_access.vvp]
    set log [file join $dir model_access.log]
    if {[catch {exec iverilog -g2012 -I $dir -o $binary \
            [file join $root benches model_access_tb.sv] [file join $root model lugcellmargin.sv] \
            > $log 2>@1} message]} {
        fail "iverilog: $message, see $log"
    }
    if {[catch {exec vvp -n $binary >> $log 2>@1} message]} { fail "vvp: $message, see $log" }
    set model [figures model_access $log]
    need $model model_access {model_phase_ns model_q_ns model_access_ns}
    return $model
}

# ------------------------------------------------------------------------------
# Characterisation at the corner
# ------------------------------------------------------------------------------
proc characterise {} {
    global env root dir stdcells
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_VPRE SIGNOFF_CORNER} {
        if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
    }
    set dir $env(SIGNOFF_DIR)
    set stdcells [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $stdcells] {
        if {![file readable $path]} { fail "cannot read $path" }
    }

    # ------------------------------------------------------------------------------
    # Block runs
    # ------------------------------------------------------------------------------
    set cell [run_deck model_cell {}]
    need $cell model_cell i_cell_ua
    set bitline [run_deck model_bitline {}]
    need $bitline model_bitline c_bl_ff
    set i_cell [dict get $cell i_cell_ua]
    set c_bl [dict get $bitline c_bl_ff]
    if {$i_cell <= 0 || $c_bl <= 0} { fail "cell current $i_cell uA or bitline $c_bl fF is not positive" }

    set comp [run_deck model_comp {}]
    set thresholds {thr_c0_mv thr_c1_p0_mv thr_c2_p0_mv thr_c3_p0_mv thr_c1_p1_mv thr_c2_p1_mv thr_c3_p1_mv}
    need $comp model_comp $thresholds

    # uA over fF is mV/ps, or 1e9 V/s
    set slope [expr {$i_cell / $c_bl * 1e9}]
    set column [run_deck model_column [dict create slope $slope \
        thr_c0 [dict get $comp thr_c0_mv] thr_c3_p0 [dict get $comp thr_c3_p0_mv] \
        thr_c3_p1 [dict get $comp thr_c3_p1_mv]]]
    need $column model_column {t_comp_ns t_recover_ns}
    set path [run_deck model_path {}]
    need $path model_path {t_wl_ns t_capture_ns t_cq_ns}

    # ------------------------------------------------------------------------------
    # Model parameters
    # ------------------------------------------------------------------------------
    set parameters [list \
        T_WL_NS      [dict get $path t_wl_ns] \
        I_CELL_UA    $i_cell \
        C_BL_FF      $c_bl \
        THR_C0_MV    [dict get $comp thr_c0_mv] \
        THR_C1_P0_MV [dict get $comp thr_c1_p0_mv] \
        THR_C1_P1_MV [dict get $comp thr_c1_p1_mv] \
        THR_C2_P0_MV [dict get $comp thr_c2_p0_mv] \
        THR_C2_P1_MV [dict get $comp thr_c2_p1_mv] \
        THR_C3_P0_MV [dict get $comp thr_c3_p0_mv] \
        THR_C3_P1_MV [dict get $comp thr_c3_p1_mv] \
        T_COMP_NS    [dict get $column t_comp_ns] \
        T_RECOVER_NS [expr {max(0.0, [dict get $column t_recover_ns])}] \
        T_CAPTURE_NS [dict get $path t_capture_ns] \
        T_CQ_NS      [dict get $path t_cq_ns]]
    # A test-mode read that decides sooner than a code-0 read (ss_cold) gives a
    # negative recovery, which the model takes as none.
    puts "t_recover_column_ns = [dict get $column t_recover_ns]"
    set items {}
    foreach {name value} $parameters {
        lappend items "    .$name\($value\)"
        puts "[string tolower $name] = $value"
    }
    set handle [open [file join $dir model_params.svh] w]
    puts $handle "// model parameters at corner $env(SIGNOFF_CORNER), written by scripts/model_bench.tcl"
    puts $handle [join $items ,\n]
    close $handle

    set model [model_access $dir]

    # ------------------------------------------------------------------------------
    # The transistors' access time, as the access bench finds it
    # ------------------------------------------------------------------------------
    set transistors [run_deck access {}]
    need $transistors access access_ns

    set model_ns [dict get $model model_access_ns]
    set transistor_ns [dict get $transistors access_ns]
    set error [expr {abs($model_ns - $transistor_ns) / $transistor_ns * 100.0}]
    puts "model_phase_ns = [dict get $model model_phase_ns]"
    puts "transistor_access_ns = $transistor_ns"
    puts "model_access_ns = $model_ns"
    puts "error_pct = $error"

    # ------------------------------------------------------------------------------
    # The parameter set that ships for this corner
    # ------------------------------------------------------------------------------
    set shipped_file [file join $root model corners $env(SIGNOFF_CORNER).svh]
    if {![file readable $shipped_file]} { fail "no shipped parameter set $shipped_file" }
    set shipped_dir [file join $dir shipped]
    file mkdir $shipped_dir
    file copy -force $shipped_file [file join $shipped_dir model_params.svh]
    set shipped [model_access $shipped_dir]
    set shipped_ns [dict get $shipped model_access_ns]
    puts "shipped_access_ns = $shipped_ns"
    puts "shipped_error_pct = [expr {abs($shipped_ns - $transistor_ns) / $transistor_ns * 100.0}]"
    puts "stale_parameters = [stale [read_parameters $shipped_file] $parameters]"
}

# ------------------------------------------------------------------------------
# Shipped against characterised parameters
# ------------------------------------------------------------------------------
# A parameter file holds ".NAME(value)" items, with // comments.
proc read_parameters {path} {
    if {[catch {open $path r} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        regsub {//.*$} $line {} line
        foreach item [split $line ,] {
            set item [string trim $item]
            if {$item eq ""} { continue }
            if {![regexp {^\.([A-Z][A-Z0-9_]*)\(\s*(\S+?)\s*\)$} $item -> name value]
                || ![string is double -strict $value]} {
                fail "$path: cannot read '$item'"
            }
            if {[dict exists $found $name]} { fail "$path: $name given twice" }
            dict set found $name $value
        }
    }
    return $found
}

# A shipped value is stale when it is further from this run's than 1 % of
# it, with a floor of 1 ps, 0.1 mV, 0.1 uA or 0.1 fF. Each stale one is
# named, and a parameter missing on either side fails.
proc stale {shipped characterised} {
    set count 0
    foreach {name value} $characterised {
        if {![dict exists $shipped $name]} { fail "the shipped set has no $name" }
        set floor [expr {[string match *_NS $name] ? 0.001 : 0.1}]
        set shipped_value [dict get $shipped $name]
        if {abs($shipped_value - $value) > max(0.01 * abs($value), $floor)} {
            puts "stale $name: shipped $shipped_value, characterised $value"
            incr count
        }
    }
    foreach name [dict keys $shipped] {
        if {![dict exists $characterised $name]} { fail "the shipped set has $name, which is not characterised" }
    }
    return $count
}

# ------------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------------
switch -- [lindex $argv 0] {
    "" {
        characterise
    }
    access {
        if {[llength $argv] != 2} { fail "usage: model_bench.tcl access DIR" }
        dict for {name value} [model_access [lindex $argv 1]] { puts "$name = $value" }
    }
    stale {
        if {[llength $argv] != 3} { fail "usage: model_bench.tcl stale SHIPPED CHARACTERISED" }
        set characterised [read_parameters [lindex $argv 2]]
        puts "stale_parameters = [stale [read_parameters [lindex $argv 1]] $characterised]"
    }
    figures {
        if {[llength $argv] < 3} { fail "usage: model_bench.tcl figures LOG NAME..." }
        set bench [file rootname [file tail [lindex $argv 1]]]
        set found [figures $bench [lindex $argv 1]]
        need $found $bench [lrange $argv 2 end]
        foreach name [lrange $argv 2 end] { puts "$name = [dict get $found $name]" }
    }
    default {
        fail "unknown mode [lindex $argv 0]"
    }
}
