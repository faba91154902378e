# ---------------------------------------------------------------------------
# corner_twice.toml  a corner listed twice
# ---------------------------------------------------------------------------
corners = ["typ_1p20V_25C", "slow_1p08V_125C", "typ_1p20V_25C"]

[characterise]
cells         = ["sg13g2_inv_1", "sg13g2_nand2_1"]
seed          = 7
unseen_points = 5
halving_every = 10

[sample]
typ_1p20V_25C = ["sg13g2_inv_1"]
