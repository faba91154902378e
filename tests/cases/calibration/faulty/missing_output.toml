# The second stage names no output pin.

name           = "missing_output"
source_slew_ns = 0.0966

[[stage]]
cell   = "sg13g2_inv_1"
input  = "A"
output = "Y"
net_ff = 2.0

[[stage]]
cell   = "sg13g2_inv_1"
input  = "A"
net_ff = 2.0
