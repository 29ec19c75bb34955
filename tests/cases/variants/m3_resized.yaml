# M3 resized, everything else as in base
name: m3_resized
kit: sky130
vdd: 1.8

schmitt:
  m1: {w: 8.0, l: 0.5, nf: 1}
  m2: {w: 8.0, l: 0.5, nf: 1}
  m3: {w: 1.5, l: 10.0, nf: 1}
  m4: {w: 0.42, l: 2.0, nf: 1}
  m5: {w: 6.0, l: 0.5, nf: 1}
  m6: {w: 3.0, l: 0.5, nf: 1}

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

# Charging path, nfet_01v8_lvt, W and L in um
charge_path:
  mx: {w: 4.0, l: 0.5, nf: 1}
  mr: {w: 2.0, l: 1.5, nf: 1}

# Delay cell: inverter 1 (m7 nfet, m8 pfet), the OUT driver (m9, m10), the OUTI
# copy (m11, m12) and the MOS loads on inverter 1's output (mc1 nfet, mc2 pfet),
# W and L in um
delay_cell:
  m7: {w: 0.42, l: 2.0, nf: 1}
  m8: {w: 1.0, l: 0.5, nf: 1}
  m9: {w: 2.0, l: 0.15, nf: 1}
  m10: {w: 5.0, l: 0.15, nf: 6}
  m11: {w: 0.42, l: 0.15, nf: 1}
  m12: {w: 1.0, l: 0.15, nf: 1}
  mc1: {w: 5.0, l: 5.0, nf: 1}
  mc2: {w: 5.0, l: 5.0, nf: 1}
