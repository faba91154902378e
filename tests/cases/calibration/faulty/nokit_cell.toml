# A cell that the kit does not have.

name           = "nokit_cell"
source_slew_ns = 0.0966

[[stage]]
cell   = "sg13g2_nokit_1"
input  = "A"
output = "Y"
net_ff = 2.0
