# Size cases of the delay cell, each a key of the delay_cell section changed
# from variants/base.yaml. make draws every case without 'refused' as a cell of
# its own name, and signoff/pfm_pixel.toml signs it off for DRC and LVS. A
# refused case must be refused by the loader with that reason.
#
# source: low and high (a range at its ends), past (beyond a range). Every key
# of every device is taken at both ends.

- {set: {delay_cell.m7.w: 0.42}, source: low}
- {set: {delay_cell.m7.w: 10.0}, source: high}
- {set: {delay_cell.m7.l: 0.15}, source: low}
- {set: {delay_cell.m7.l: 20.0}, source: high}
- {set: {delay_cell.m7.nf: 1}, source: low}
- {set: {delay_cell.m7.nf: 64}, source: high}
- {set: {delay_cell.m7.w: 0.415}, source: past, refused: "is outside 0.42 to 10.0"}
- {set: {delay_cell.m7.w: 10.005}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {delay_cell.m7.l: 0.145}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.m7.l: 20.005}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.m7.nf: 0}, source: past, refused: "is outside 1 to 64"}
- {set: {delay_cell.m7.nf: 65}, source: past, refused: "is outside 1 to 64"}

- {set: {delay_cell.m8.w: 0.42}, source: low}
- {set: {delay_cell.m8.w: 10.0}, source: high}
- {set: {delay_cell.m8.l: 0.15}, source: low}
- {set: {delay_cell.m8.l: 20.0}, source: high}
- {set: {delay_cell.m8.nf: 1}, source: low}
- {set: {delay_cell.m8.nf: 64}, source: high}
- {set: {delay_cell.m8.w: 0.415}, source: past, refused: "is outside 0.42 to 10.0"}
- {set: {delay_cell.m8.w: 10.005}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {delay_cell.m8.l: 0.145}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.m8.l: 20.005}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.m8.nf: 0}, source: past, refused: "is outside 1 to 64"}
- {set: {delay_cell.m8.nf: 65}, source: past, refused: "is outside 1 to 64"}

- {set: {delay_cell.m10.w: 0.42}, source: low}
- {set: {delay_cell.m10.w: 10.0}, source: high}
- {set: {delay_cell.m10.l: 0.15}, source: low}
- {set: {delay_cell.m10.l: 20.0}, source: high}
- {set: {delay_cell.m10.nf: 1}, source: low}
- {set: {delay_cell.m10.nf: 64}, source: high}
- {set: {delay_cell.m10.w: 0.415}, source: past, refused: "is outside 0.42 to 10.0"}
- {set: {delay_cell.m10.w: 10.005}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {delay_cell.m10.l: 0.145}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.m10.l: 20.005}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.m10.nf: 0}, source: past, refused: "is outside 1 to 64"}
- {set: {delay_cell.m10.nf: 65}, source: past, refused: "is outside 1 to 64"}

- {set: {delay_cell.m11.w: 0.42}, source: low}
- {set: {delay_cell.m11.w: 10.0}, source: high}
- {set: {delay_cell.m11.l: 0.15}, source: low}
- {set: {delay_cell.m11.l: 20.0}, source: high}
- {set: {delay_cell.m11.nf: 1}, source: low}
- {set: {delay_cell.m11.nf: 64}, source: high}
- {set: {delay_cell.m11.w: 0.415}, source: past, refused: "is outside 0.42 to 10.0"}
- {set: {delay_cell.m11.w: 10.005}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {delay_cell.m11.l: 0.145}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.m11.l: 20.005}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.m11.nf: 0}, source: past, refused: "is outside 1 to 64"}
- {set: {delay_cell.m11.nf: 65}, source: past, refused: "is outside 1 to 64"}

- {set: {delay_cell.m9.w: 0.42}, source: low}
- {set: {delay_cell.m9.w: 10.0}, source: high}
- {set: {delay_cell.m9.l: 0.15}, source: low}
- {set: {delay_cell.m9.l: 20.0}, source: high}
- {set: {delay_cell.m9.nf: 1}, source: low}
- {set: {delay_cell.m9.nf: 64}, source: high}
- {set: {delay_cell.m9.w: 0.415}, source: past, refused: "is outside 0.42 to 10.0"}
- {set: {delay_cell.m9.w: 10.005}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {delay_cell.m9.l: 0.145}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.m9.l: 20.005}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.m9.nf: 0}, source: past, refused: "is outside 1 to 64"}
- {set: {delay_cell.m9.nf: 65}, source: past, refused: "is outside 1 to 64"}

- {set: {delay_cell.m12.w: 0.42}, source: low}
- {set: {delay_cell.m12.w: 10.0}, source: high}
- {set: {delay_cell.m12.l: 0.15}, source: low}
- {set: {delay_cell.m12.l: 20.0}, source: high}
- {set: {delay_cell.m12.nf: 1}, source: low}
- {set: {delay_cell.m12.nf: 64}, source: high}
- {set: {delay_cell.m12.w: 0.415}, source: past, refused: "is outside 0.42 to 10.0"}
- {set: {delay_cell.m12.w: 10.005}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {delay_cell.m12.l: 0.145}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.m12.l: 20.005}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.m12.nf: 0}, source: past, refused: "is outside 1 to 64"}
- {set: {delay_cell.m12.nf: 65}, source: past, refused: "is outside 1 to 64"}

- {set: {delay_cell.mc1.w: 0.42}, source: low}
- {set: {delay_cell.mc1.w: 10.0}, source: high}
- {set: {delay_cell.mc1.l: 0.15}, source: low}
- {set: {delay_cell.mc1.l: 20.0}, source: high}
- {set: {delay_cell.mc1.nf: 1}, source: low}
- {set: {delay_cell.mc1.nf: 64}, source: high}
- {set: {delay_cell.mc1.w: 0.415}, source: past, refused: "is outside 0.42 to 10.0"}
- {set: {delay_cell.mc1.w: 10.005}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {delay_cell.mc1.l: 0.145}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.mc1.l: 20.005}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.mc1.nf: 0}, source: past, refused: "is outside 1 to 64"}
- {set: {delay_cell.mc1.nf: 65}, source: past, refused: "is outside 1 to 64"}

- {set: {delay_cell.mc2.w: 0.42}, source: low}
- {set: {delay_cell.mc2.w: 10.0}, source: high}
- {set: {delay_cell.mc2.l: 0.15}, source: low}
- {set: {delay_cell.mc2.l: 20.0}, source: high}
- {set: {delay_cell.mc2.nf: 1}, source: low}
- {set: {delay_cell.mc2.nf: 64}, source: high}
- {set: {delay_cell.mc2.w: 0.415}, source: past, refused: "is outside 0.42 to 10.0"}
- {set: {delay_cell.mc2.w: 10.005}, source: past, refused: "is outside 0.42 to 10.0 (a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3)"}
- {set: {delay_cell.mc2.l: 0.145}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.mc2.l: 20.005}, source: past, refused: "is outside 0.15 to 20.0"}
- {set: {delay_cell.mc2.nf: 0}, source: past, refused: "is outside 1 to 64"}
- {set: {delay_cell.mc2.nf: 65}, source: past, refused: "is outside 1 to 64"}
