# Headroom at 1.6 V, attempt 2: Mx 16/0.5 um in two fingers and Mr 4.4/1.0 um

## Sizes

Attempt 1 (Mr 6.6/0.5 um) missed the headroom at 1.6 V by 4 mV, and its loop stalled below VH at every corner, down to -36.8 mV at sf, 27 C. The short Mr has a higher threshold than the base's, so it stops charging early while the Schmitt trigger's output sags near VH (design review PX3). Attempt 2 goes back halfway to the base's length, L = 1.0 um, and takes the rest of the 1 uA point from Mx. Mx's gate is on OUTI, which only the small OUTI copy of inverter 2 drives, so a wider Mx loads neither STO nor the flip. Mx is drawn as two fingers of 8 um, because a finger wider than 10 um puts diffusion too far from a tap.

| device | base | attempt 1 | attempt 2 | gate on |
|---|---|---|---|---|
| Mx | 4/0.5 | 4/0.5 | 8/0.5, 2 fingers | OUTI |
| Mr | 2.2/1.5 | 6.6/0.5 | 4.4/1.0 | STO |

The schematic scan of the charging path (benches/design/charge_path_scan.sp) gave these 1 uA points at fs, 27 C, 1.6 V. Doubling Mx adds 6 to 19 mV, more where Mr is strong, and makes up for the longer Mr.

| Mx (um) | Mr (um) | 1 uA point (V) |
|---|---|---|
| 4/0.5 | 6.6/0.5 | 0.9344 |
| 8/0.5 | 6.6/0.5 | 0.9533 |
| 4/0.5 | 4.4/0.8 | 0.9235 |
| 8/0.5 | 4.4/0.8 | 0.9387 |
| 8/0.5 | 4.4/1.0 | 0.9366 |
| 16/0.5 | 4.4/1.0 | 0.9428 |

## Run

```
taskset -c 6,7 make attempt-headroom-2
```

at commit 268299a, with signoff 1.6c, into build/signoff/pfm_pixel-headroom_1v6_2. The charging path's GDS had sha256 ea11e4723749, its netlist a42597c588a9, the loop deck a27b036d5d5b and the delay deck 98bd3d86ae75. The other four cells were byte for byte those of the base variant. DRC, LVS and extraction passed on all five cells, and the verdict was OPEN, because only the pending rows that need the whole pixel failed. The tables are the target's table.md.

A first run of the same variant at commit 65429f3 (local changes only in the two scan decks, which no bench reads) gave the same figures except the time per period, which read 0.66 to 1.94 s against 0.65 to 0.91 s here. ngspice counts that time on the wall clock, and the machine was shared, so the cost budget was missed in the first run and holds in this one. Attempt 1's record compares the runs of every variant.

## Result

The k spread is the greatest k of the four points over the least, less 1, as the loop bench prints it. The first tables of these records took the spread over the mean instead, and the k spread columns were remade from the same runs with `python -m pallet_pixel.analysis.pixel_attempts`.

| budget | bound | worst | at | met |
|---|---|---|---|---|
| headroom at 1.8 V | at least 0.2 V | +0.253 V | fs, 27 C | yes |
| headroom at 1.6 V | at least 0.15 V | +0.157 V | fs, 27 C | yes |
| VPD maximum of the loop against VH | within 20 mV either way | -24.6 mV | sf, 27 C | no |
| period spread | at most 1% | 0.258% | ss, 27 C | yes |
| k spread over the four points | at most 4% | 2.30% | ss, 27 C | yes |
| C_total * dV at tt | 2.7 to 3.3 pC | 2.810 to 2.879 pC | tt | yes |
| cost of one period at T / 2000 | at most 1 s, quarter step agreeing | 0.91 s | fs, 37 C | yes |
| ST current on the falling branch | at most 4 uA | 2.73 uA | ff, 37 C | yes |
| VL shift between 1 and 30 nA | at most 10 mV | 7.52 mV | ss, 27 C | yes |

| VDD (V) | corner | temp (C) | VH (V) | 1 uA point (V) | headroom (V) |
|---|---|---|---|---|---|
| 1.8 | fs | 27 | 0.8704 | 1.1231 | +0.2527 |
| 1.8 | ss | 27 | 0.8577 | 1.1310 | +0.2732 |
| 1.6 | fs | 27 | 0.7870 | 0.9445 | +0.1575 |
| 1.6 | ss | 27 | 0.7719 | 0.9523 | +0.1805 |

| corner | temp (C) | k 1 nA | k 30 nA | k spread (%) | period spread (%) | VPD max - VH (mV) | lowest max - VH (mV) | VL shift (mV) | T_wait (ns) | s per period |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 355.9 | 349.5 | 1.81 | 0.234 | -10.3 | -12.3 | 5.68 | 25.8 | 0.80 |
| tt | 37 | 352.9 | 347.3 | 1.62 | 0.211 | -5.0 | -6.5 | 5.08 | 26.1 | 0.82 |
| ss | 27 | 350.2 | 342.4 | 2.30 | 0.258 | -11.3 | -13.8 | 7.52 | 28.8 | 0.83 |
| ss | 37 | 347.4 | 340.5 | 2.05 | 0.235 | -6.3 | -8.5 | 6.69 | 29.1 | 0.81 |
| ff | 27 | 360.3 | 355.1 | 1.44 | 0.201 | -8.3 | -9.7 | 4.37 | 23.4 | 0.65 |
| ff | 37 | 357.3 | 352.7 | 1.30 | 0.169 | -2.6 | -3.7 | 3.92 | 23.6 | 0.76 |
| sf | 27 | 369.9 | 363.9 | 1.66 | 0.253 | -22.6 | -24.6 | 4.69 | 25.8 | 0.87 |
| sf | 37 | 365.8 | 360.4 | 1.49 | 0.229 | -16.1 | -17.8 | 4.22 | 26.1 | 0.73 |
| fs | 27 | 343.5 | 336.8 | 1.98 | 0.169 | +0.5 | -1.0 | 7.10 | 25.8 | 0.80 |
| fs | 37 | 341.8 | 335.8 | 1.76 | 0.147 | +4.4 | +3.3 | 6.31 | 26.0 | 0.91 |

## What it showed

The headroom at 1.6 V is met with 7 mV to spare, and every budget but one holds. The loop still stalls below VH at the slow-nfet corners, 24.6 mV at sf, 27 C, against a budget of 20 mV, while its highest maximum is only +4.4 mV (fs, 37 C). The window of the maxima spans 29 mV, about as wide as the base's 24 mV, but it sits 10 mV too low. Against attempt 1 the maxima rose by 11 to 17 mV at every corner, and since doubling Mx moved the scan's maximum by only 1 to 2 mV, Mr's length is the lever for where the window sits and Mx's width the one for the 1 uA point. Attempt 3 takes the same W/L at a longer Mr.
