# Configuration with a key the loader does not know
name    = "x"
kit     = "ihp-sg13g2"
cells   = ["sg13g2_inv_1"]
corners = ["typ_1p20V_25C"]
build   = "build"
seeds   = 3
