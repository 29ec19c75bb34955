# M1 split in two fingers, everything else as in base
name: m1_two_fingers
kit: sky130
vdd: 1.8

schmitt:
  m1: {w: 1.0, l: 0.8, nf: 2}
  m2: {w: 1.0, l: 0.8, nf: 1}
  m3: {w: 1.0, l: 13.0, nf: 1}
  m4: {w: 0.42, l: 5.0, nf: 1}
  m5: {w: 0.42, l: 5.0, nf: 1}
  m6: {w: 1.0, l: 0.45, nf: 1}

photodiode:
  fingers: 4
  finger_width: 0.25
  finger_length: 4.0
  pitch: 1.3

guard_ring:
  width: 0.41
  spacing: 0.5

mim:
  w: 4.2
  l: 4.2
  rows: 7
  columns: 10
  stacked: true
