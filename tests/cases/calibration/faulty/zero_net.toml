# A net with no capacitance, just below the least accepted value.

name           = "zero_net"
source_slew_ns = 0.0966

[[stage]]
cell   = "sg13g2_inv_1"
input  = "A"
output = "Y"
net_ff = 0.0
