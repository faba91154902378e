# ---------------------------------------------------------------------------
# long_path.sdc  clock and port delays of the twenty-stage path
# ---------------------------------------------------------------------------
create_clock -name clk -period 10.0 [get_ports clk]

set_input_delay  0.2 -clock clk [get_ports {rst_n din hi lo}]
set_output_delay 0.2 -clock clk [get_ports q]
