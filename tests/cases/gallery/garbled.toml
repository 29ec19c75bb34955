# the cell list is never closed
[library]
cells = [
    "nfet_01v8_w0p42_l0p15_nf1_c4",
    "nfet_01v8_w1_l0p15_nf2_c4",
layout = "build/gds/{cell}.gds"
