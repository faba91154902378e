# A net given both as a capacitance and as a route.

name           = "two_nets"
source_slew_ns = 0.0966

[[stage]]
cell      = "sg13g2_inv_1"
input     = "A"
output    = "Y"
net_ff    = 2.0
net_route = { layer = "Metal2", length_um = 50.0 }
