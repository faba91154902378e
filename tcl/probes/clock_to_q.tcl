# ---------------------------------------------------------------------------
# clock_to_q.tcl  launching flop's CLK to Q at the clock slew
# ---------------------------------------------------------------------------
# Run as sta -no_init -exit clock_to_q.tcl with DAPATH_LIBERTY,
# DAPATH_NETLIST, DAPATH_TOP, DAPATH_SDC, DAPATH_SPEF, DAPATH_FLOP and
# DAPATH_EDGE (rise or fall at Q) in the environment. DAPATH_CLOCK_SLEW (ns)
# is set as column D sets it; left empty, the clock keeps no slew.

source [file join [file dirname [info script]] .. input.tcl]

set flop [input DAPATH_FLOP]
set edge [input DAPATH_EDGE]

read_liberty [input DAPATH_LIBERTY]
read_verilog [input DAPATH_NETLIST]
link_design  [input DAPATH_TOP]
read_sdc     [input DAPATH_SDC]
read_spef    [input DAPATH_SPEF]
if {[info exists ::env(DAPATH_CLOCK_SLEW)] && $::env(DAPATH_CLOCK_SLEW) ne ""} {
    set_clock_transition $::env(DAPATH_CLOCK_SLEW) [all_clocks]
}

# arrival at Q on the slowest path that launches this edge
set found [find_timing_paths -${edge}_through [get_pins $flop/Q] -path_delay max]
if {[llength $found] != 1} {
    error "clock_to_q.tcl: [llength $found] paths through $flop/Q $edge"
}
foreach point [get_property [lindex $found 0] points] {
    if {[get_full_name [get_property $point pin]] eq "$flop/Q"} {
        puts [format "dapath: arrival %s/Q %s %.6f" $flop $edge [expr {[$point arrival] * 1e9}]]
    }
}

report_dcalc -from [get_pins $flop/CLK] -to [get_pins $flop/Q] -digits 6
