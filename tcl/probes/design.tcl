# ---------------------------------------------------------------------------
# design.tcl  kit typical Liberty, one probe netlist, fixed stimulus
# ---------------------------------------------------------------------------

proc load_probe { design } {
    set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

    read_liberty $liberty
    read_verilog [file join [file dirname [file normalize [info script]]] $design.v]
    link_design  $design
    report_units

    # stimulus
    set_input_transition 0.12 [all_inputs]
    set_load             0.03 [get_ports y]
}
