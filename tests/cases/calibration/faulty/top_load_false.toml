# A top load index switched off instead of left out.

name           = "top_load_false"
source_slew_ns = 0.0966

[[stage]]
cell               = "sg13g2_inv_1"
input              = "A"
output             = "Y"
net_top_load_index = false
