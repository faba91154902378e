# ---------------------------------------------------------------------------
# bare_arc.tcl  a221oi C1 to Y arc choice under case analysis
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] design.tcl]
load_probe bare_arc

# Side state A1=A2=B1=B2=0 is used because its C1 fall to Y rise delay is
# well below that of the arc without when, so the two cannot be confused.
set side_pins {a1 a2 b1 b2}
set side_cond {((!A1*!A2)*!B1)*!B2}

# C1 to Y edges by condition
set bare_edge      {}
set matching_edge  {}
set other_edges    {}
foreach edge [get_timing_edges -from U1/C1 -to U1/Y] {
  set cond [$edge cond]
  if { $cond == "" } {
    lappend bare_edge $edge
  } elseif { $cond == $side_cond } {
    lappend matching_edge $edge
  } else {
    lappend other_edges $edge
  }
}
if { [llength $bare_edge] != 1 || [llength $matching_edge] != 1 || [llength $other_edges] != 4 } {
  error "bare_arc: expected 1 bare, 1 matching and 4 other C1 to Y edges"
}

proc show { step } {
  puts "=== step $step"
  report_edges -from U1/C1 -to U1/Y
  report_checks -rise_from [get_ports c1] -to [get_ports y] -unconstrained \
    -fields {slew cap} -digits 5
  report_checks -fall_from [get_ports c1] -to [get_ports y] -unconstrained \
    -fields {slew cap} -digits 5
}

# step 0: defaults
show 0

# step a: side state only
set_case_analysis 0 [get_ports $side_pins]
show a

# step b: non-matching conditional arcs disabled
set_disable_timing $other_edges
show b

# step c: bare arc disabled too
set_disable_timing $bare_edge
show c

# step d: arcs from the side pins disabled too
foreach pin {A1 A2 B1 B2} {
  set_disable_timing -from $pin -to Y [get_cells U1]
}
show d

# step e: non-matching conditional arcs enabled again
unset_disable_timing $other_edges
show e

# step f: no side state, bare arc back
set_disable_timing $other_edges
unset_case_analysis [get_ports $side_pins]
unset_disable_timing $bare_edge
show f

# step g: lib cell -from/-to with the side state
unset_disable_timing $other_edges
foreach pin {A1 A2 B1 B2} {
  unset_disable_timing -from $pin -to Y [get_cells U1]
}
set_case_analysis 0 [get_ports $side_pins]
set_disable_timing -from C1 -to Y [get_lib_cells sg13g2_a221oi_1]
show g

# step h: single lib timing groups with the side state
# A lib cell listing nests its timing groups one level deep, so it is
# flattened before the groups are picked by their when string.
unset_disable_timing -from C1 -to Y [get_lib_cells sg13g2_a221oi_1]
set lib_sets [concat {*}[get_timing_edges -of_objects [get_lib_cells sg13g2_a221oi_1]]]
set lib_others {}
foreach arc_set $lib_sets {
  set when [$arc_set when]
  if { [[$arc_set from] name] == "C1" && $when != "" && $when != $side_cond } {
    lappend lib_others $arc_set
  }
}
if { [llength $lib_others] != 4 } {
  error "bare_arc: expected 4 other C1 to Y timing groups on the lib cell"
}
set_disable_timing $lib_others
show h
