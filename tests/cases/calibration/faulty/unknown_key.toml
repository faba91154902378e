# A key that the description does not know.

name           = "unknown_key"
source_slew_ns = 0.0966

[[stage]]
cell   = "sg13g2_inv_1"
input  = "A"
output = "Y"
net_ff = 2.0
wire   = 2.0
