# the pixel as the configuration lists it before its layout is drawn
[[cell]]
name = "schmitt"
layout = "build/gds/schmitt.gds"

[[cell]]
name = "pfm_pixel"
layout = ""
schematic = "build/spice/pfm_pixel.spice"
