# ---------------------------------------------------------------------------
# chain.sdc  clock and port delays of the chain
# ---------------------------------------------------------------------------
create_clock -name clk -period 4.0 [get_ports clk]

set_input_delay  0.2 -clock clk [get_ports {rst_n din side[*]}]
set_output_delay 0.2 -clock clk [get_ports q]

set_max_capacitance 0.04 [current_design]
