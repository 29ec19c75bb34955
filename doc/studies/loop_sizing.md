Each sizing of the Schmitt trigger, inverter 1 and the charging path that was tried against the loop's budgets, with the figures that decided it. Sizes are W/L in um, and x 2 marks two fingers. ST means M1, M2 / M3 / M4 / M5 / M6.

| sizing | ST | inverter 1 (M7 / M8) | Mx / Mr | figures | source |
|---|---|---|---|---|---|
| 1. first drawn cells | nfet 1/0.8, 1/0.8 / 1/13 / 0.42/5 / 0.42/5 / 1/0.45 | 0.42/4 / 0.42/12 | 4/0.5 / 2/2 | The loop turned at 0.327 V at 1 nA and at 0.251 V at 30 nA, so k fell from 429 to 359 Hz/nA (about 15% off a fit through the origin). The charge stalled 60 mV under VH. | Design review rows PX1 to PX3, the loop assembled from the extracted cells at tt, 27 C |
| 2. probe of the loop plan review | nfet_01v8_lvt 4/0.5, 4/0.5 / 4/2 / 0.6/1 / 1/2 / 2/0.5 | 0.42/4 / 0.42/12 | 4/0.5 / 2/2 | VL shift 6.8 to 12.2 mV (12.2 at ss, 27 C), ST current 4.16 uA at fs, 37 C, headroom 0.197 V at fs, C_total * dV 2.83 pC, VPD 20 to 23 mV past VH. At 1 nA the output crept past inverter 1's threshold and the periods ran from 1.8 to 3.9 ms. | Design review rows PX4 and LR4, schematic runs |
| 3. the resized loop | nfet_01v8_lvt 8/0.5, 8/0.5 / 7.2/1.5 / 0.42/2 / 6/0.5 / 3/0.5 | 0.42/2 / 1/0.5 | 4/0.5 / 2.2/1.5 | Every budget met at every corner at 1.8 V: VL shift at most 7.32 mV, ST current at most 2.73 uA, VPD maximum -3.5 to +19.0 mV from VH, period spread at most 0.060%, k spread at most 1.97%. The headroom at 1.6 V was 0.106 V at fs, 27 C, short of 0.15 V. | The CI run on two cores at a8bfb5e, and the reference run of `make attempt-headroom-base` |
| 4. headroom attempt 1 | as 3 | as 3 | 4/0.5 / 6.6/0.5 | Headroom at 1.6 V +0.146 V at fs, 27 C, 4 mV short. The loop stopped charging under VH at every corner, down to -36.8 mV at sf, 27 C. | doc/attempts/headroom_1v6_1.md |
| 5. headroom attempt 2 | as 3 | as 3 | 8/0.5 x 2 / 4.4/1 | Headroom +0.253 V at 1.8 V and +0.157 V at 1.6 V (fs, 27 C), but the VPD maximum sat 24.6 mV under VH at sf, 27 C. | doc/attempts/headroom_1v6_2.md |
| 6. headroom attempt 3, drawn now | as 3 | as 3 | 8/0.5 x 2 / 5.3/1.2 | Headroom +0.257 V at 1.8 V and +0.162 V at 1.6 V (fs, 27 C), VPD maximum -12.2 to +15.5 mV from VH, period spread at most 0.351%, VL shift at most 7.79 mV. Every budget met at every corner. | doc/attempts/headroom_1v6_3.md, and the sections above from the CI run that made this file |

Between sizings 2 and 3 the Schmitt trigger and inverter 1 were searched in schematic runs of the hysteresis and loop benches at every corner, with scripts that were not kept. Their figures are not quoted here. Sizing 3 first drew Mr at 2/1.5, then widened it to 2.2/1.5 for the 0.2 V headroom at fs, 27 C, 1.8 V. That run's figures were not kept either. A wider Mr at L = 1.5 um was scanned in schematic runs (benches/design/charge_path_scan.sp and loop_overshoot_scan.sp) and not drawn: it reached the 1.6 V budget only near 8.8/1.5 um, and the loop's VPD maximum climbed to +35 mV over VH at 4.4/1.5 um (record of attempt 1).
