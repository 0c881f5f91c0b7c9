# Configuration naming a cell that is not in the kit
name    = "x"
kit     = "ihp-sg13g2"
cells   = ["sg13g2_inv_1", "sg13g2_notacell_1"]
corners = ["typ_1p20V_25C"]
build   = "build"
