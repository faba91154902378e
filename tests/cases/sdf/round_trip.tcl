# ---------------------------------------------------------------------------
# round_trip.tcl  one xor2_1 arc timed, then read back from its SDF
# ---------------------------------------------------------------------------
# Run as sta -no_init -exit round_trip.tcl with DAPATH_LIBERTY, DAPATH_SDF,
# DAPATH_PIN (A or B), DAPATH_LEVEL (the other pin's level) and
# DAPATH_READ (0 writes the SDF, 1 reads it) in the environment.

foreach name {DAPATH_LIBERTY DAPATH_SDF DAPATH_PIN DAPATH_LEVEL DAPATH_READ} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "round_trip.tcl: $name is not set"
    }
}
set pin   $::env(DAPATH_PIN)
set side  [expr {$pin eq "A" ? "B" : "A"}]
set input [string tolower $pin]

read_liberty $::env(DAPATH_LIBERTY)
read_verilog [file join [file dirname [info script]] xor_one.v]
link_design xor_one

# ports
create_clock -name clk -period 10
set_input_delay 0 -clock clk [get_ports {a b}]
set_output_delay 0 -clock clk [get_ports x]
set_input_transition 0.1 [get_ports {a b}]
set_load 0.005 [get_ports x]

if {$::env(DAPATH_READ)} {
    read_sdf $::env(DAPATH_SDF)
}

# side level as column D sets it
set_case_analysis $::env(DAPATH_LEVEL) [get_pins u0/$side]
set_disable_timing -from $side -to X [get_cells u0]

# path 0 starts with a rising input, path 1 with a falling one
foreach id {0 1} edge {rise fall} {
    set found [find_timing_paths -${edge}_from [get_ports $input] -to [get_ports x] -path_delay max]
    if {[llength $found] != 1} {
        error "round_trip.tcl: [llength $found] paths from $input $edge"
    }
    foreach point [get_property [lindex $found 0] points] {
        set here [get_property $point pin]
        set rise [expr {[$point edge] eq "^"}]
        set slew [get_property $here [expr {$rise ? "slew_max_rise" : "slew_max_fall"}]]
        puts [format "dapath: path %d point %s %s %.6f %s" $id [get_full_name $here] \
                  [expr {$rise ? "rise" : "fall"}] [expr {[$point arrival] * 1e9}] $slew]
    }
}

if {!$::env(DAPATH_READ)} {
    write_sdf -digits 6 $::env(DAPATH_SDF)
}
