# ---------------------------------------------------------------------------
# seed_missing.toml  no seed
# ---------------------------------------------------------------------------
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]

[characterise]
cells         = ["sg13g2_inv_1", "sg13g2_nand2_1"]
unseen_points = 5
halving_every = 10

[sample]
typ_1p20V_25C = ["sg13g2_inv_1"]
