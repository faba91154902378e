# An sg13g2_inv_1 stage whose wire alone carries the top load index of its
# kit table (0.3 pF at every corner of this kit), and the stage that its slow
# net drives.

name           = "chain_heavy"
source_slew_ns = 0.0966

[[stage]]
cell               = "sg13g2_inv_1"
input              = "A"
output             = "Y"
net_top_load_index = true

[[stage]]
cell   = "sg13g2_inv_1"
input  = "A"
output = "Y"
net_ff = 2.0
