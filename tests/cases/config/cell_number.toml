# ---------------------------------------------------------------------------
# cell_number.toml  a cell given as a number
# ---------------------------------------------------------------------------
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]

[characterise]
cells         = ["sg13g2_inv_1", 3]
seed          = 7
unseen_points = 5
halving_every = 10

[sample]
typ_1p20V_25C = ["sg13g2_inv_1"]
