# ---------------------------------------------------------------------------
# one_cell.toml  a configuration that cannot make the whole library
# ---------------------------------------------------------------------------
corners = [
    "typ_1p20V_25C",   "typ_1p50V_25C",
    "slow_1p08V_125C", "slow_1p35V_125C",
    "fast_1p32V_m40C", "fast_1p65V_m40C",
]

[characterise]
cells         = ["sg13g2_inv_1"]
seed          = 20261219
unseen_points = 5
halving_every = 10
