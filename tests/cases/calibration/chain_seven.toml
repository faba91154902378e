# Seven stages with 2 fF of wire on every net, the third stage's net
# carrying a second sg13g2_inv_1.

name           = "chain_seven"
source_slew_ns = 0.0966

[[stage]]
cell   = "sg13g2_inv_1"
input  = "A"
output = "Y"
net_ff = 2.0

[[stage]]
cell   = "sg13g2_nand2_1"
input  = "A"
output = "Y"
sides  = { B = 1 }
net_ff = 2.0

[[stage]]
cell   = "sg13g2_inv_1"
input  = "A"
output = "Y"
net_ff = 2.0
fanout = [ { cell = "sg13g2_inv_1", pin = "A" } ]

[[stage]]
cell   = "sg13g2_nand2_1"
input  = "A"
output = "Y"
sides  = { B = 1 }
net_ff = 2.0

[[stage]]
cell   = "sg13g2_inv_1"
input  = "A"
output = "Y"
net_ff = 2.0

[[stage]]
cell   = "sg13g2_buf_8"
input  = "A"
output = "X"
net_ff = 2.0

[[stage]]
cell   = "sg13g2_inv_1"
input  = "A"
output = "Y"
net_ff = 2.0
