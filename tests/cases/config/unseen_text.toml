# ---------------------------------------------------------------------------
# unseen_text.toml  unseen_points given as text
# ---------------------------------------------------------------------------
corners = ["typ_1p20V_25C", "slow_1p08V_125C"]

[characterise]
cells         = ["sg13g2_inv_1", "sg13g2_nand2_1"]
seed          = 7
unseen_points = "five"
halving_every = 10

[sample]
typ_1p20V_25C = ["sg13g2_inv_1"]
