# the library list with its first two cells swapped
[library]
cells = [
    "nfet_01v8_w1_l0p15_nf2_c4",
    "nfet_01v8_w0p42_l0p15_nf1_c4",
    "nfet_01v8_w2_l0p5_nf4_d1_c3",
    "nfet_01v8_w1_l4_nf1",
    "nfet_01v8_w2_l0p15_nf8_gboth_c6",
    "nfet_01v8_lvt_w0p42_l0p15_nf1_c4",
    "nfet_01v8_lvt_w2_l0p5_nf2_gtop_c3",
    "nfet_01v8_lvt_w1_l4_nf1_d1",
    "pfet_01v8_w0p42_l0p15_nf1_c6",
    "pfet_01v8_w1_l0p15_nf2_c6",
    "pfet_01v8_w2_l0p5_nf4_d1_c4",
    "pfet_01v8_w1_l4_nf1",
    "pfet_01v8_w2_l0p15_nf8_gboth_c8",
    "nfet_01v8_w1_l0p8_nf1",
    "nfet_01v8_w1_l13_nf1",
    "pfet_01v8_w0p42_l5_nf1",
    "pfet_01v8_w1_l0p45_nf1",
]
