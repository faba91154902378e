# ---------------------------------------------------------------------------
# sample_text.toml  sample given as a number, not a table
# ---------------------------------------------------------------------------
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]
sample  = 3

[characterise]
cells         = ["sg13g2_inv_1", "sg13g2_nand2_1"]
seed          = 7
unseen_points = 5
halving_every = 10
