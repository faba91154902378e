# An sg13g2_buf_8 driving 50 um of Metal2 as one lumped capacitance, taken
# from the technology LEF at the layer's own width, and the stage that its
# net drives.

name           = "chain_metal2"
source_slew_ns = 0.0966

[[stage]]
cell      = "sg13g2_buf_8"
input     = "A"
output    = "X"
net_route = { layer = "Metal2", length_um = 50.0 }

[[stage]]
cell   = "sg13g2_inv_1"
input  = "A"
output = "Y"
net_ff = 2.0
