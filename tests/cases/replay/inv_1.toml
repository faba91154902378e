# ---------------------------------------------------------------------------
# inv_1.toml  one cell at one corner, for the replayed shards
# ---------------------------------------------------------------------------
corners = ["typ_1p20V_25C"]

[characterise]
cells         = ["sg13g2_inv_1"]
seed          = 20261219
unseen_points = 5
halving_every = 10
