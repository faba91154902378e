# ---------------------------------------------------------------------------
# column_d.tcl  each listed path alone in OpenSTA
# ---------------------------------------------------------------------------
# Run as sta -no_init -exit column_d.tcl with DAPATH_LIBERTY, DAPATH_NETLIST,
# DAPATH_TOP, DAPATH_SDC, DAPATH_SPEF, DAPATH_CLOCK_SLEW (ns),
# DAPATH_SDF_DIGITS, DAPATH_PATHS and DAPATH_OUT in the environment. With
# DAPATH_SDF set, each path's delays come from DAPATH_OUT/path_ID.sdf
# instead of the SPEF, and nothing is written.

source [file join [file dirname [info script]] input.tcl]
source [file join [file dirname [info script]] side_states.tcl]

set liberty [input DAPATH_LIBERTY]
set netlist [input DAPATH_NETLIST]
set top     [input DAPATH_TOP]
set sdc     [input DAPATH_SDC]
set slew    [input DAPATH_CLOCK_SLEW]
set out_dir [input DAPATH_OUT]
set digits  [input DAPATH_SDF_DIGITS]
set from_sdf [expr {[info exists ::env(DAPATH_SDF)] && $::env(DAPATH_SDF) ne ""}]

# paths: a list of {id launch capture through cases disables}, through a
# list of {pin rise|fall}, cases {pin level}, disables {instance from to}
source [input DAPATH_PATHS]

read_liberty $liberty
read_verilog $netlist
link_design $top
read_sdc $sdc
if {!$from_sdf} {
    read_spef [input DAPATH_SPEF]
}

# An ideal clock takes its slew from set_clock_transition only.
set_clock_transition $slew [all_clocks]

foreach path $paths {
    lassign $path id launch capture through cases disables
    if {$from_sdf} {
        read_sdf $out_dir/path_$id.sdf
    }
    foreach {pin level} $cases {
        set_case_analysis $level [get_pins $pin]
    }
    foreach {instance from to} $disables {
        set_disable_timing -from $from -to $to [get_cells $instance]
    }
    set other_states [other_side_states $through $cases]
    foreach edge $other_states {
        set_disable_timing $edge
    }

    set arguments [list -from [get_pins $launch/CLK] -path_delay max]
    foreach {pin edge} [lrange $through 0 end-2] {
        lappend arguments -${edge}_through [get_pins $pin]
    }
    lassign [lrange $through end-1 end] pin edge
    lappend arguments -${edge}_to [get_pins $pin]
    set found [find_timing_paths {*}$arguments]
    if {[llength $found] != 1} {
        error "column_d.tcl: path $id: [llength $found] timed paths match its pins and edges"
    }

    foreach point [get_property [lindex $found 0] points] {
        set pin  [get_property $point pin]
        set edge [$point edge]
        set slew_here [get_property $pin [expr {$edge eq "^" ? "slew_max_rise" : "slew_max_fall"}]]
        puts [format "dapath: path %s point %s %s %.6f %s" $id [get_full_name $pin] \
                  [expr {$edge eq "^" ? "rise" : "fall"}] [expr {[$point arrival] * 1e9}] $slew_here]
    }
    if {!$from_sdf} {
        write_sdf -digits $digits $out_dir/path_$id.sdf
        report_dcalc -from [get_pins $launch/CLK] -to [get_pins [lindex $through 0]] -digits 6 \
            > $out_dir/dcalc_$id.txt
    }

    foreach {pin level} $cases {
        unset_case_analysis [get_pins $pin]
    }
    foreach {instance from to} $disables {
        unset_disable_timing -from $from -to $to [get_cells $instance]
    }
    foreach edge $other_states {
        unset_disable_timing $edge
    }
}
