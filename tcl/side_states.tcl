# ---------------------------------------------------------------------------
# side_states.tcl  the arcs of a path stage that its side levels rule out
# ---------------------------------------------------------------------------

# A condition of the kit's arcs is a product of pin literals. A pin that the
# path leaves without a case level cannot be decided, so it is an error.
proc condition_holds {instance condition levels} {
    set product [string map {( "" ) "" " " ""} $condition]
    if {![regexp {^!?[A-Za-z_][A-Za-z0-9_]*(\*!?[A-Za-z_][A-Za-z0-9_]*)*$} $product]} {
        error "side_states.tcl: $instance: condition $condition is not a product of pins"
    }
    foreach literal [split $product *] {
        set pin [string trimleft $literal !]
        if {![dict exists $levels $instance/$pin]} {
            error "side_states.tcl: $instance: condition $condition names $pin, which has no case level"
        }
        if {($literal eq $pin) != ([dict get $levels $instance/$pin] == 1)} {
            return 0
        }
    }
    return 1
}

# OpenSTA takes a stage's delay from the arc that the case levels select,
# but its output slew from the largest over every arc of the pin pair. Each
# stage therefore keeps only the arc whose condition the side levels
# satisfy, or the arc without condition where no conditional arc holds.
proc other_side_states {through cases} {
    set levels [dict create]
    foreach {pin level} $cases {
        dict set levels $pin $level
    }
    set edges {}
    foreach {input - output -} [lrange $through 2 end-2] {
        set instance [file dirname $input]
        set held {}
        set bare {}
        set ruled_out {}
        foreach edge [get_timing_edges -from [get_pins $input] -to [get_pins $output]] {
            set condition [$edge cond]
            if {$condition eq ""} {
                lappend bare $edge
            } elseif {[condition_holds $instance $condition $levels]} {
                lappend held $edge
            } else {
                lappend ruled_out $edge
            }
        }
        if {[llength $held] > 1} {
            error "side_states.tcl: $input to $output: [llength $held] conditional arcs hold at the side levels"
        }
        if {[llength $held] == 0 && [llength $bare] == 0} {
            error "side_states.tcl: $input to $output: no arc holds at the side levels"
        }
        if {[llength $held] == 1} {
            lappend ruled_out {*}$bare
        }
        lappend edges {*}$ruled_out
    }
    return $edges
}
