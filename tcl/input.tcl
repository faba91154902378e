# ---------------------------------------------------------------------------
# input.tcl  environment settings of the dapath scripts
# ---------------------------------------------------------------------------

proc input {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "[file tail [info script]]: $name is not set"
    }
    return $::env($name)
}
