# ---------------------------------------------------------------------------
# signoff.toml  a [library] of three cells for the record tests
# ---------------------------------------------------------------------------
include = "signoff/dapath.limits.toml"

[library]
cells = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_buf_8"]
