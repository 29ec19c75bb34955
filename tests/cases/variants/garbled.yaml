# cut off in the middle of a flow mapping
name: garbled
kit: sky130
vdd: 1.8

schmitt:
  m1: {w: 1.0, l: 0.8, nf: 1}
  m2: {w: 1.0, l: 0.8,
