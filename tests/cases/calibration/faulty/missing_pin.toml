# A pin that the cell does not have.

name           = "missing_pin"
source_slew_ns = 0.0966

[[stage]]
cell   = "sg13g2_inv_1"
input  = "B"
output = "Y"
net_ff = 2.0
