# Configuration naming a kit that is not installed
name    = "x"
kit     = "nokit"
cells   = ["sg13g2_inv_1"]
corners = ["typ_1p20V_25C"]
build   = "build"
