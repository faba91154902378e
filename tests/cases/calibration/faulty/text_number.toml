# The net capacitance is given as text.

name           = "text_number"
source_slew_ns = 0.0966

[[stage]]
cell   = "sg13g2_inv_1"
input  = "A"
output = "Y"
net_ff = "2.0"
