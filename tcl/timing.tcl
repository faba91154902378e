# ---------------------------------------------------------------------------
# timing.tcl  OpenSTA worst path and paths through each cell kind
# ---------------------------------------------------------------------------
# Run as sta -no_init -exit timing.tcl with DAPATH_LIBERTY, DAPATH_NETLIST,
# DAPATH_TOP, DAPATH_SDC, DAPATH_SPEF, DAPATH_KINDS, DAPATH_NET and
# DAPATH_OUT in the environment.

source [file join [file dirname [info script]] input.tcl]

set liberty [input DAPATH_LIBERTY]
set netlist [input DAPATH_NETLIST]
set top     [input DAPATH_TOP]
set sdc     [input DAPATH_SDC]
set spef    [input DAPATH_SPEF]
set kinds   [input DAPATH_KINDS]
set net     [input DAPATH_NET]
set out_dir [input DAPATH_OUT]

# paths enumerated through one kind
set path_limit 1000

read_liberty $liberty
read_verilog $netlist
link_design $top
read_sdc $sdc
read_spef $spef

set starts [all_registers -clock_pins]
set ends   [all_registers -data_pins]

# ---------------------------------------------------------------------------
# worst register-to-register path
# ---------------------------------------------------------------------------

report_checks -from $starts -to $ends -path_delay max -format full_clock_expanded \
    -fields {slew cap input_pins fanout} -digits 4 > $out_dir/worst_path.txt

set worst [find_timing_paths -from $starts -to $ends -path_delay max]
if {[llength $worst] != 1} {
    error "timing.tcl: no register-to-register path"
}
set path [lindex $worst 0]
set arrival [get_property [lindex [get_property $path points] end] arrival]
puts [format "dapath: worst %s -> %s arrival %.4f slack %.4f" \
          [get_full_name [get_property $path startpoint]] [get_full_name [get_property $path endpoint]] \
          $arrival [get_property $path slack]]

# ---------------------------------------------------------------------------
# paths through each kind
# ---------------------------------------------------------------------------

# A path is its list of pins. OpenSTA returns the same pins once for each
# edge and conditional arc (four times through an a221oi input), so paths
# are counted by their pins.
foreach kind $kinds {
    set cells [get_cells -quiet -filter "ref_name == $kind" *]
    set found [dict create]
    if {[llength $cells] > 0} {
        set pins [get_pins -of_objects $cells -filter "direction == output"]
        set paths [find_timing_paths -from $starts -through $pins -to $ends -path_delay max \
                       -group_path_count $path_limit -endpoint_path_count $path_limit \
                       -unique_paths_to_endpoint]
        if {[llength $paths] >= $path_limit} {
            error "timing.tcl: $path_limit paths through $kind, the count is cut off"
        }
        foreach path $paths {
            set names {}
            foreach point [get_property $path points] {
                lappend names [get_full_name [get_property $point pin]]
            }
            dict set found [join $names " "] 1
        }
    }
    puts "dapath: through $kind [llength $cells] cells [dict size $found] paths"
}

# ---------------------------------------------------------------------------
# one net as OpenSTA holds it
# ---------------------------------------------------------------------------

report_net -digits 6 $net > $out_dir/net.txt
