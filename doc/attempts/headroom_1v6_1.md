# Headroom at 1.6 V, attempt 1: Mr 6.6/0.5 um

## Sizes

The charging path is Mx (gate OUTI) and Mr (gate STO), nfet_01v8_lvt in series from VDD to VPD. The headroom is the charge bench's 1 uA point, both gates at VDD, less the Schmitt trigger's VH at the same corner, temperature and supply. With the base sizes (Mx 4/0.5 um, Mr 2.2/1.5 um) it is +0.201 V at 1.8 V and +0.106 V at 1.6 V, both at fs, 27 C, against budgets of 0.2 and 0.15 V. At 1.6 V and VPD near 0.9 V, Mr sits close to its threshold. At fs, 27 C the charge bench's I0 falls from 4.2 uA at 0.8 V to 1 uA at 0.893 V, a decade in about 150 mV, so lifting the point by 45 mV takes at least twice the current near the top.

The first thing to try is a wider Mr at L = 1.5 um. The schematic scans (benches/design/charge_path_scan.sp for the 1 uA point at fs, 27 C, 1.6 V, and benches/design/loop_overshoot_scan.sp for the loop's VPD maximum at fs, 37 C, 1 nA) show why it was not drawn. It reaches the point only at about 8.8/1.5 um (44 mV above the scan's base), and the VPD maximum climbs with Mr's gate on STO, to +35 mV over VH at 4.4/1.5 and +53 mV at 6.6/1.5. At the same W/L, a shorter Mr overshot far less. 6.6/0.5 um, with the base's gate area of 3.3 um2 and three times its W/L, reached 0.934 V at +14.6 mV. Attempt 1 draws that Mr and keeps Mx.

| Mr (um), Mx 4/0.5 | 1 uA point, fs, 27 C, 1.6 V (V) | VPD max - VH, fs, 37 C (mV) |
|---|---|---|
| 2.2/1.5 (base) | 0.8883 | +19.0 |
| 4.4/1.5 | 0.9155 | +35.0 |
| 6.6/1.5 | 0.9268 | +52.6 |
| 8.8/1.5 | 0.9323 | |
| 2.2/0.8 | 0.8984 | +5.5 |
| 4.4/0.8 | 0.9235 | +14.7 |
| 6.6/0.8 | 0.9321 | +32.0 |
| 6.6/0.5 | 0.9344 | +14.6 |

The scan's base figure (+19.0 mV) equals that of the drawn loop at fs, 37 C. Its 1 uA point lies 5 mV under the drawn cell's 0.893 V. The scan figures in the three records come from the two decks as committed at 268299a, each run with `taskset -c 6` or `taskset -c 7` from the project root after `make netlist`, and those at sf, 27 C from the loop deck with its .lib and .temp lines changed as its header shows.

| device | base | attempt 1 | gate on |
|---|---|---|---|
| Mx | 4/0.5 | 4/0.5 | OUTI |
| Mr | 2.2/1.5 | 6.6/0.5 | STO |

## Run

```
taskset -c 6,7 make attempt-headroom-1
```

at commit 268299a, with signoff 1.6c. The target draws the five cells of the loop (Schmitt trigger, charging path, delay cell, photodiode and MiM array) from variants/attempts/headroom_1v6_1.yaml into build/attempts/headroom_1v6_1, with the delay and loop decks generated from the same variant, and runs `signoff run signoff/attempts/pfm_pixel.toml -D set=headroom_1v6_1` into build/signoff/pfm_pixel-headroom_1v6_1. That configuration includes the locked pixel limits and carries the pixel configuration's own rows of the hysteresis, charge, delay and loop benches. The charging path's GDS had sha256 08bdbedc097e, its netlist 33d829d64ae2, the loop deck 6146a2eda0ba and the delay deck 74a24e7cea07. The other four cells were byte for byte those of the base variant. DRC, LVS and extraction passed on all five cells, and the verdict was OPEN, because only the pending rows that need the whole pixel failed. The tables are the target's table.md, written by python -m pallet_pixel.analysis.pixel_attempts.

The reference is the same target on the base variant, `make attempt-headroom-base` (variants/attempts/headroom_1v6_base.yaml), at the same commit. It gave the figures of the Results note (sections "Charging path" and "Loop of the drawn cells") to the digits given there: +0.201 and +0.106 V of headroom at fs, 27 C, a VPD maximum of +19.0 mV over VH at fs, 37 C, a period spread of 0.060% at sf, 27 C and a k spread of 1.97% at ss, 27 C.

The time per period is ngspice's analysis time, which it counts on the wall clock, and other sessions' simulations shared the machine during these runs. The same deck gives different figures from run to run, so the cost budget can only be judged to about a third.

| variant | first run: commit, s per period | second run at 268299a, s per period |
|---|---|---|
| base | 65429f3, 0.64 to 0.80 | 0.92 to 1.02 |
| attempt 1 | d2d5ac3, 0.94 to 1.70 | 0.65 to 0.94 |
| attempt 2 | 65429f3, 0.65 to 1.94 | 0.65 to 0.91 |
| attempt 3 | fa375d9, 0.60 to 0.80 | 0.68 to 0.82 |

The first runs of the attempts gave the same figures as the second in everything else. The tables of the three records are from the second runs. We also ran the tt, 27 C loop deck of three second runs again from copies of their run folders, one after the other on one core, twice each. It took 0.73 and 0.94 s a period for the base, 0.77 and 0.70 s for attempt 1 and 0.89 and 0.84 s for attempt 3, so the larger I0 of the attempts does not show in the cost beyond this scatter.

## Result

The k spread is the greatest k of the four points over the least, less 1, as the loop bench prints it. The first tables of these records took the spread over the mean instead, and the k spread columns were remade from the same runs with `python -m pallet_pixel.analysis.pixel_attempts`.

| budget | bound | worst | at | met |
|---|---|---|---|---|
| headroom at 1.8 V | at least 0.2 V | +0.242 V | fs, 27 C | yes |
| headroom at 1.6 V | at least 0.15 V | +0.146 V | fs, 27 C | no |
| VPD maximum of the loop against VH | within 20 mV either way | -36.8 mV | sf, 27 C | no |
| period spread | at most 1% | 0.274% | ss, 27 C | yes |
| k spread over the four points | at most 4% | 2.45% | ss, 27 C | yes |
| C_total * dV at tt | 2.7 to 3.3 pC | 2.729 to 2.808 pC | tt | yes |
| cost of one period at T / 2000 | at most 1 s, quarter step agreeing | 0.94 s | ff, 27 C | yes |
| ST current on the falling branch | at most 4 uA | 2.73 uA | ff, 37 C | yes |
| VL shift between 1 and 30 nA | at most 10 mV | 7.64 mV | ss, 27 C | yes |

| VDD (V) | corner | temp (C) | VH (V) | 1 uA point (V) | headroom (V) |
|---|---|---|---|---|---|
| 1.8 | fs | 27 | 0.8704 | 1.1124 | +0.2419 |
| 1.8 | ss | 27 | 0.8577 | 1.1215 | +0.2638 |
| 1.6 | fs | 27 | 0.7870 | 0.9328 | +0.1458 |
| 1.6 | fs | 37 | 0.7836 | 0.9382 | +0.1546 |
| 1.6 | ss | 27 | 0.7719 | 0.9419 | +0.1700 |

| corner | temp (C) | k 1 nA | k 30 nA | k spread (%) | period spread (%) | VPD max - VH (mV) | lowest max - VH (mV) | VL shift (mV) | T_wait (ns) | s per period |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 366.4 | 359.6 | 1.91 | 0.253 | -24.5 | -26.8 | 5.62 | 25.1 | 0.83 |
| tt | 37 | 362.2 | 356.1 | 1.71 | 0.228 | -17.7 | -19.7 | 5.03 | 25.4 | 0.83 |
| ss | 27 | 362.0 | 353.4 | 2.45 | 0.274 | -27.4 | -30.5 | 7.64 | 27.8 | 0.85 |
| ss | 37 | 358.0 | 350.4 | 2.16 | 0.247 | -21.2 | -23.8 | 6.62 | 28.1 | 0.77 |
| ff | 27 | 369.1 | 363.6 | 1.51 | 0.225 | -19.9 | -21.7 | 4.31 | 22.9 | 0.94 |
| ff | 37 | 364.9 | 360.0 | 1.35 | 0.193 | -12.9 | -14.3 | 3.88 | 23.1 | 0.66 |
| sf | 27 | 379.3 | 372.9 | 1.72 | 0.273 | -34.5 | -36.8 | 4.64 | 25.2 | 0.66 |
| sf | 37 | 374.1 | 368.4 | 1.53 | 0.243 | -26.9 | -28.8 | 4.17 | 25.5 | 0.70 |
| fs | 27 | 353.6 | 346.4 | 2.09 | 0.205 | -14.1 | -16.1 | 6.90 | 25.1 | 0.66 |
| fs | 37 | 350.8 | 344.4 | 1.86 | 0.178 | -8.6 | -10.3 | 6.12 | 25.3 | 0.65 |

## What it showed

The 1 uA point at 1.6 V rose by 39 mV, 4 mV short of the budget. The mean I0 over 0.30 to 0.87 V at tt, 27 C, 1.8 V went from 60.5 to 227 uA, and the time per period stayed within 1 s.

The drawn loop came out 23 mV lower than the scan at fs, 37 C, and it turned below VH at every corner, from -8.6 mV at fs, 37 C down to -36.8 mV at sf, 27 C. Near VH the Schmitt trigger's output sags before the flip, and the charge stalls once STO less VPD falls to Mr's threshold (design review PX3). At L = 0.5 um the lvt device's threshold is higher than at 1.5 um, so it stalls sooner, and most at the slow-nfet corners. The scan at fs, 37 C alone could not show this: the same scan at sf, 27 C puts this Mr 38 mV below the base (-58.8 against -21.0 mV). Mr's length sets where the loop turns, so attempt 2 goes back to a longer Mr and takes the rest of the 1 uA point from Mx, whose gate is not on STO.
