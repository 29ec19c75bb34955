# Each range the loader holds, at its limit (loads) and one step past it (refused).
# Lengths step by the 5 nm grid, vdd by 10 mV, fingers by one.
- {key: vdd, inside: 1.6, past: 1.59}
- {key: vdd, inside: 2.0, past: 2.01}
- {key: schmitt.m1.w, inside: 0.42, past: 0.415}
- {key: schmitt.m1.w, inside: 10.0, past: 10.005}
- {key: schmitt.m2.l, inside: 0.15, past: 0.145}
- {key: schmitt.m2.l, inside: 20.0, past: 20.005}
- {key: schmitt.m4.nf, inside: 1, past: 0}
- {key: schmitt.m4.nf, inside: 64, past: 65}
- {key: guard_ring.width, inside: 0.41, past: 0.405}
- {key: guard_ring.width, inside: 5.0, past: 5.005}
- {key: guard_ring.spacing, inside: 0.27, past: 0.265}
- {key: guard_ring.spacing, inside: 10.0, past: 10.005}
- {key: mim.w, inside: 4.0, past: 3.995}
- {key: mim.w, inside: 21.48, past: 21.485}
- {key: mim.l, inside: 4.0, past: 3.995}
- {key: mim.l, inside: 15.585, past: 15.59}
- {key: mim.rows, inside: 1, past: 0}
- {key: mim.rows, inside: 8, past: 9}
- {key: mim.columns, inside: 1, past: 0}
- {key: mim.columns, inside: 12, past: 13}
- {key: photodiode.fingers, inside: 1, past: 0}
- {key: photodiode.fingers, inside: 32, past: 33}
- {key: photodiode.finger_width, inside: 0.25, past: 0.245}
- {key: photodiode.finger_width, inside: 1.0, past: 1.005}
- {key: photodiode.finger_length, inside: 0.5, past: 0.495}
- {key: photodiode.finger_length, inside: 20.0, past: 20.005}
- {key: photodiode.pitch, inside: 0.52, past: 0.515}
- {key: photodiode.pitch, inside: 5.0, past: 5.005}
- {key: charge_path.mx.w, inside: 0.42, past: 0.415}
- {key: charge_path.mx.w, inside: 10.0, past: 10.005}
- {key: charge_path.mx.l, inside: 0.15, past: 0.145}
- {key: charge_path.mx.l, inside: 20.0, past: 20.005}
- {key: charge_path.mx.nf, inside: 1, past: 0}
- {key: charge_path.mx.nf, inside: 64, past: 65}
- {key: charge_path.mr.w, inside: 0.42, past: 0.415}
- {key: charge_path.mr.w, inside: 10.0, past: 10.005}
- {key: charge_path.mr.l, inside: 0.15, past: 0.145}
- {key: charge_path.mr.l, inside: 20.0, past: 20.005}
- {key: charge_path.mr.nf, inside: 1, past: 0}
- {key: charge_path.mr.nf, inside: 64, past: 65}
# the delay cell's devices, each key at both ends
- {key: delay_cell.m7.w, inside: 0.42, past: 0.415}
- {key: delay_cell.m7.w, inside: 10.0, past: 10.005}
- {key: delay_cell.m7.l, inside: 0.15, past: 0.145}
- {key: delay_cell.m7.l, inside: 20.0, past: 20.005}
- {key: delay_cell.m7.nf, inside: 1, past: 0}
- {key: delay_cell.m7.nf, inside: 64, past: 65}
- {key: delay_cell.m8.w, inside: 0.42, past: 0.415}
- {key: delay_cell.m8.w, inside: 10.0, past: 10.005}
- {key: delay_cell.m8.l, inside: 0.15, past: 0.145}
- {key: delay_cell.m8.l, inside: 20.0, past: 20.005}
- {key: delay_cell.m8.nf, inside: 1, past: 0}
- {key: delay_cell.m8.nf, inside: 64, past: 65}
- {key: delay_cell.m9.w, inside: 0.42, past: 0.415}
- {key: delay_cell.m9.w, inside: 10.0, past: 10.005}
- {key: delay_cell.m9.l, inside: 0.15, past: 0.145}
- {key: delay_cell.m9.l, inside: 20.0, past: 20.005}
- {key: delay_cell.m9.nf, inside: 1, past: 0}
- {key: delay_cell.m9.nf, inside: 64, past: 65}
- {key: delay_cell.m10.w, inside: 0.42, past: 0.415}
- {key: delay_cell.m10.w, inside: 10.0, past: 10.005}
- {key: delay_cell.m10.l, inside: 0.15, past: 0.145}
- {key: delay_cell.m10.l, inside: 20.0, past: 20.005}
- {key: delay_cell.m10.nf, inside: 1, past: 0}
- {key: delay_cell.m10.nf, inside: 64, past: 65}
- {key: delay_cell.m11.w, inside: 0.42, past: 0.415}
- {key: delay_cell.m11.w, inside: 10.0, past: 10.005}
- {key: delay_cell.m11.l, inside: 0.15, past: 0.145}
- {key: delay_cell.m11.l, inside: 20.0, past: 20.005}
- {key: delay_cell.m11.nf, inside: 1, past: 0}
- {key: delay_cell.m11.nf, inside: 64, past: 65}
- {key: delay_cell.m12.w, inside: 0.42, past: 0.415}
- {key: delay_cell.m12.w, inside: 10.0, past: 10.005}
- {key: delay_cell.m12.l, inside: 0.15, past: 0.145}
- {key: delay_cell.m12.l, inside: 20.0, past: 20.005}
- {key: delay_cell.m12.nf, inside: 1, past: 0}
- {key: delay_cell.m12.nf, inside: 64, past: 65}
- {key: delay_cell.mc1.w, inside: 0.42, past: 0.415}
- {key: delay_cell.mc1.w, inside: 10.0, past: 10.005}
- {key: delay_cell.mc1.l, inside: 0.15, past: 0.145}
- {key: delay_cell.mc1.l, inside: 20.0, past: 20.005}
- {key: delay_cell.mc1.nf, inside: 1, past: 0}
- {key: delay_cell.mc1.nf, inside: 64, past: 65}
- {key: delay_cell.mc2.w, inside: 0.42, past: 0.415}
- {key: delay_cell.mc2.w, inside: 10.0, past: 10.005}
- {key: delay_cell.mc2.l, inside: 0.15, past: 0.145}
- {key: delay_cell.mc2.l, inside: 20.0, past: 20.005}
- {key: delay_cell.mc2.nf, inside: 1, past: 0}
- {key: delay_cell.mc2.nf, inside: 64, past: 65}
