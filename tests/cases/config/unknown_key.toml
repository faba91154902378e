# a configuration with a key that dapath does not know
corners = ["typ_1p20V_25C"]
tolerance = 10

[characterise]
cells = ["sg13g2_inv_1"]
