# ---------------------------------------------------------------------------
# paths.tcl  register-to-register paths point by point
# ---------------------------------------------------------------------------
# Run as sta -no_init -exit paths.tcl with DAPATH_LIBERTY, DAPATH_NETLIST,
# DAPATH_TOP, DAPATH_SDC, DAPATH_SPEF, DAPATH_KINDS, DAPATH_CLOCK_SLEW (ns)
# and DAPATH_OUT in the environment. Writes DAPATH_OUT/timed_paths.txt.

source [file join [file dirname [info script]] input.tcl]

set liberty [input DAPATH_LIBERTY]
set netlist [input DAPATH_NETLIST]
set top     [input DAPATH_TOP]
set sdc     [input DAPATH_SDC]
set spef    [input DAPATH_SPEF]
set kinds   [input DAPATH_KINDS]
set slew    [input DAPATH_CLOCK_SLEW]
set out_dir [input DAPATH_OUT]

# paths enumerated through one kind
set path_limit 1000

read_liberty $liberty
read_verilog $netlist
link_design $top
read_sdc $sdc
read_spef $spef

# An ideal clock takes its slew from set_clock_transition only, as in the
# decks and column D.
set_clock_transition $slew [all_clocks]

set starts   [all_registers -clock_pins]
set launches [all_registers -output_pins]
set ends     [all_registers -data_pins]

# ---------------------------------------------------------------------------
# one line a point
# ---------------------------------------------------------------------------

# The report JSON carries no edge, so each point is written from the path
# object: pin, cell, edge, arrival and the slew that OpenSTA holds for the
# pin and edge, all in ns. A point's arrival is in seconds, a property in
# the session's ns. The first point is the launching flop's Q.
proc point_line {point} {
    set pin  [get_property $point pin]
    set edge [$point edge]
    set slew [get_property $pin [expr {$edge eq "^" ? "slew_max_rise" : "slew_max_fall"}]]
    set cell [get_property [get_cells -of_objects $pin] ref_name]
    return [format "point %s %s %s %s %.6f %s" [get_full_name $pin] [get_property $pin direction] $cell \
                [expr {$edge eq "^" ? "rise" : "fall"}] [expr {[$point arrival] * 1e9}] $slew]
}

# A path is its pins and edges. OpenSTA returns the same pins once for each
# conditional arc, so paths are kept by that key. Without an edge at the
# launching Q, -unique_paths_to_endpoint keeps only the worse Q edge of each
# pin list, so each kind is searched once with Q rising and once with Q
# falling.
set found [dict create]
foreach kind $kinds {
    set cells [get_cells -quiet -filter "ref_name == $kind" *]
    if {[llength $cells] == 0} {
        continue
    }
    set pins [get_pins -of_objects $cells -filter "direction == output"]
    foreach launch {-rise_through -fall_through} {
        set paths [find_timing_paths -from $starts $launch $launches -through $pins -to $ends -path_delay max \
                       -group_path_count $path_limit -endpoint_path_count $path_limit \
                       -unique_paths_to_endpoint]
        if {[llength $paths] >= $path_limit} {
            error "paths.tcl: $path_limit paths through $kind, the count is cut off"
        }
        foreach path $paths {
            set lines {}
            set key {}
            foreach point [get_property $path points] {
                set line [point_line $point]
                lappend lines $line
                lappend key [lrange $line 1 4]
            }
            if {![dict exists $found $key]} {
                dict set found $key [list [get_property $path slack] $lines]
            }
        }
    }
}

set file [open $out_dir/timed_paths.txt w]
puts $file "# timed paths of $top, written by paths.tcl"
set count 0
dict for {key entry} $found {
    lassign $entry slack lines
    puts $file [format "path %d %.6f" $count $slack]
    foreach line $lines {
        puts $file $line
    }
    puts $file "end"
    incr count
}
close $file
puts "dapath: timed paths $count"
