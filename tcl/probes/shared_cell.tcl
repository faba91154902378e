# ---------------------------------------------------------------------------
# shared_cell.tcl  two side states through one nand2
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] design.tcl]
load_probe shared_cell

proc show { step from } {
  puts "=== step $step from $from"
  report_checks -rise_from [get_ports $from] -to [get_ports y] -unconstrained \
    -fields {slew cap} -digits 5
  report_checks -fall_from [get_ports $from] -to [get_ports y] -unconstrained \
    -fields {slew cap} -digits 5
}

# step 0: defaults
show 0 a
show 0 b

# step 1: both side states in one session
set_case_analysis 1 [get_ports {a b}]
report_constant U5
show 1 a
show 1 b
unset_case_analysis [get_ports {a b}]

# step 2: path 1 enters at A with B=1
set_case_analysis 1 [get_ports b]
show 2 a
unset_case_analysis [get_ports b]

# step 3: path 2 enters at B with A=1
set_case_analysis 1 [get_ports a]
show 3 b
unset_case_analysis [get_ports a]

# step 4: settings removed
show 4 a
show 4 b
