# A fanout-of-4 sg13g2_inv_1 net (the next stage and three more inputs) and
# an sg13g2_nand2_1 driving three inputs (the closing sg13g2_inv_1 and two
# more), 2 fF of wire on every net.

name           = "chain_fanout"
source_slew_ns = 0.0966

[[stage]]
cell   = "sg13g2_inv_1"
input  = "A"
output = "Y"
net_ff = 2.0
fanout = [
    { cell = "sg13g2_inv_1", pin = "A" },
    { cell = "sg13g2_inv_1", pin = "A" },
    { cell = "sg13g2_inv_1", pin = "A" },
]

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
fanout = [
    { cell = "sg13g2_inv_1", pin = "A" },
    { cell = "sg13g2_nand2_1", pin = "B", sides = { A = 1 } },
]
