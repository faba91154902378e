# A side input at level 2.

name           = "side_level_two"
source_slew_ns = 0.0966

[[stage]]
cell   = "sg13g2_nand2_1"
input  = "A"
output = "Y"
sides  = { B = 2 }
net_ff = 2.0
