# ---------------------------------------------------------------------------
# place.tcl  OpenROAD placement, buf_8 repair and placement SPEF
# ---------------------------------------------------------------------------
# Run as openroad -threads 1 -exit place.tcl with the DAPATH_ variables
# below in the environment. Outputs go to DAPATH_OUT.

source [file join [file dirname [info script]] input.tcl]

set tech_lef [input DAPATH_TECH_LEF]
set cell_lef [input DAPATH_CELL_LEF]
set liberty  [input DAPATH_LIBERTY]
set netlist  [input DAPATH_NETLIST]
set top      [input DAPATH_TOP]
set sdc      [input DAPATH_SDC]
set layer_rc [input DAPATH_LAYER_RC]
set out_dir  [input DAPATH_OUT]

set utilisation 40
set density     0.60
set buffer_cell sg13g2_buf_8

proc masters {} {
    set counts [dict create]
    foreach instance [[ord::get_db_block] getInsts] {
        dict incr counts [[$instance getMaster] getName]
    }
    return $counts
}

# ---------------------------------------------------------------------------
# design
# ---------------------------------------------------------------------------

read_lef $tech_lef
read_lef $cell_lef
read_liberty $liberty
read_verilog $netlist
link_design $top
read_sdc $sdc
source $layer_rc

# ---------------------------------------------------------------------------
# floorplan and placement
# ---------------------------------------------------------------------------

initialize_floorplan -utilization $utilisation -aspect_ratio 1 -core_space {7.56 7.56 5.28 5.28} -site CoreSite
make_tracks

# No placer of this OpenROAD takes a seed (place_pins calls -random_seed
# obsolete), so repeatability is checked by comparing two runs.
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $density

# ---------------------------------------------------------------------------
# repair with buf_8 only
# ---------------------------------------------------------------------------

estimate_parasitics -placement
set before [masters]
repair_design
set after [masters]

# Every other master must keep its count, so no cell was resized and no
# other buffer or inverter was added.
dict for {master count} $after {
    set old [expr {[dict exists $before $master] ? [dict get $before $master] : 0}]
    if {$master ne $buffer_cell && $count != $old} {
        error "place.tcl: repair_design changed $master from $old to $count"
    }
}
dict for {master count} $before {
    if {![dict exists $after $master]} {
        error "place.tcl: repair_design removed every $master"
    }
}
set old [expr {[dict exists $before $buffer_cell] ? [dict get $before $buffer_cell] : 0}]
set new [expr {[dict exists $after $buffer_cell] ? [dict get $after $buffer_cell] : 0}]
puts "dapath: repair_design inserted [expr {$new - $old}] $buffer_cell"

detailed_placement
check_placement -verbose

# ---------------------------------------------------------------------------
# outputs
# ---------------------------------------------------------------------------

estimate_parasitics -placement -spef_file $out_dir/placed.spef
write_verilog $out_dir/placed.v
write_def $out_dir/placed.def

set block [ord::get_db_block]
set core [$block getCoreArea]
puts [format "dapath: core %.3f x %.3f um, %d instances" \
          [expr {[$core dx] / double([$block getDbUnitsPerMicron])}] \
          [expr {[$core dy] / double([$block getDbUnitsPerMicron])}] \
          [llength [$block getInsts]]]
