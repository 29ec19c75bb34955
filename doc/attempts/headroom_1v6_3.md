# Headroom at 1.6 V, attempt 3: Mx 16/0.5 um in two fingers and Mr 5.3/1.2 um

## Sizes

Attempt 2 met the headroom at 1.6 V (+0.157 V at fs, 27 C) but its loop stalled 24.6 mV below VH at sf, 27 C, while its highest VPD maximum (+4.4 mV at fs, 37 C) left 15 mV of room above. The loop's maxima had to move up by about 10 mV at every corner without losing the 1 uA point. Near VH the Schmitt trigger's output sags before it flips, and the charge stalls once STO less VPD falls to Mr's threshold (design review PX3). The lvt device's threshold falls with its length (at a W/L of 4.4 the scan's 1 uA point rises by 10 mV from L = 1.0 to 1.5 um), so a longer Mr keeps charging further into the sag, while the same W/L keeps the 1 uA point. Attempt 3 therefore takes attempt 2's W/L (4.4) at L = 1.2 um. Mx is that of attempt 2.

| device | base | attempt 2 | attempt 3 | gate on |
|---|---|---|---|---|
| Mx | 4/0.5 | 8/0.5, 2 fingers | 8/0.5, 2 fingers | OUTI |
| Mr | 2.2/1.5 | 4.4/1.0 | 5.3/1.2 | STO |

The schematic scans (benches/design/charge_path_scan.sp and loop_overshoot_scan.sp, with Mx at 16 um) ranked the lengths at this W/L. The scan's maxima are not the drawn loop's, so only their order and step were used.

| Mr (um) | 1 uA point, fs, 27 C, 1.6 V (V) | VPD max - VH, sf, 27 C (mV) | VPD max - VH, fs, 37 C (mV) |
|---|---|---|---|
| 4.4/1.0 | 0.9428 | -40.1 | +18.9 |
| 4.8/1.1 | 0.9446 | -33.1 | +26.5 |
| 5.3/1.2 | 0.9470 | -26.1 | +35.0 |
| 5.5/1.25 | 0.9478 | -23.2 | +38.6 |
| 6.0/1.35 | 0.9503 | -17.2 | +46.5 |
| 6.6/1.5 | 0.9526 | -9.8 | +55.7 |

Each 0.1 um of length raised both ends of the schematic window by 6 to 9 mV. In the drawn loop, attempt 2's window ran from -24.6 to +4.4 mV, so two steps (L = 1.2 um) were chosen to bring it to the middle of the budget.

## Run

```
taskset -c 6,7 make attempt-headroom-3
```

at commit 268299a, with signoff 1.6c. The target draws the five cells of the loop from variants/attempts/headroom_1v6_3.yaml into build/attempts/headroom_1v6_3 and runs `signoff run signoff/attempts/pfm_pixel.toml -D set=headroom_1v6_3` (build/signoff/pfm_pixel-headroom_1v6_3). The charging path's GDS had sha256 2a2037339c39, its netlist a35020c81712, the loop deck 81d4a811cc63 and the delay deck 98bd3d86ae75. The other four cells were byte for byte those of the base variant. DRC, LVS and extraction passed on all five cells, and the verdict was OPEN, because only the pending rows that need the whole pixel failed. The tables below are the target's table.md (python -m pallet_pixel.analysis.pixel_attempts). An earlier run of the same variant at commit fa375d9, without the delay bench, gave the same figures except the time per period (0.60 to 0.80 s against 0.68 to 0.82 s here). Attempt 1's record compares the runs of every variant, since ngspice counts that time on the wall clock of a shared machine.

## Result

The k spread is the greatest k of the four points over the least, less 1, as the loop bench prints it. The first tables of these records took the spread over the mean instead, and the k spread columns were remade from the same runs with `python -m pallet_pixel.analysis.pixel_attempts`.

Every budget is met at every corner and both temperatures.

| budget | bound | worst | at | met |
|---|---|---|---|---|
| headroom at 1.8 V | at least 0.2 V | +0.257 V | fs, 27 C | yes |
| headroom at 1.6 V | at least 0.15 V | +0.162 V | fs, 27 C | yes |
| VPD maximum of the loop against VH | within 20 mV either way | +15.5 mV | fs, 37 C | yes |
| period spread | at most 1% | 0.351% | ss, 27 C | yes |
| k spread over the four points | at most 4% | 2.43% | ss, 27 C | yes |
| C_total * dV at tt, least | 2.7 to 3.3 pC | 2.878 pC (347.5 Hz/nA) | tt, 27 C, 1 nA | yes |
| C_total * dV at tt, greatest | 2.7 to 3.3 pC | 2.950 pC (339.0 Hz/nA) | tt, 37 C, 30 nA | yes |
| cost of one period at T / 2000 | at most 1 s, quarter step agreeing | 0.82 s | tt, 27 C | yes |
| ST current on the falling branch | at most 4 uA | 2.73 uA | ff, 37 C | yes |
| VL shift between 1 and 30 nA | at most 10 mV | 7.79 mV | ss, 27 C | yes |

| VDD (V) | corner | temp (C) | VH (V) | 1 uA point (V) | headroom (V) |
|---|---|---|---|---|---|
| 1.8 | fs | 27 | 0.8704 | 1.1272 | +0.2568 |
| 1.8 | ss | 27 | 0.8577 | 1.1351 | +0.2773 |
| 1.6 | fs | 27 | 0.7870 | 0.9488 | +0.1618 |
| 1.6 | fs | 37 | 0.7836 | 0.9544 | +0.1708 |
| 1.6 | ss | 27 | 0.7719 | 0.9566 | +0.1848 |

| corner | temp (C) | k 1 nA | k 30 nA | k spread (%) | period spread (%) | VPD max - VH (mV) | lowest max - VH (mV) | VL shift (mV) | T_wait (ns) | s per period |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 27 | 347.5 | 341.1 | 1.89 | 0.311 | +2.5 | +0.1 | 6.09 | 25.8 | 0.82 |
| tt | 37 | 344.7 | 339.0 | 1.68 | 0.265 | +7.8 | +5.9 | 5.28 | 26.1 | 0.80 |
| ss | 27 | 342.0 | 333.9 | 2.43 | 0.351 | +2.1 | -1.2 | 7.79 | 28.8 | 0.75 |
| ss | 37 | 339.3 | 332.2 | 2.14 | 0.314 | +6.9 | +4.2 | 6.94 | 29.1 | 0.78 |
| ff | 27 | 351.8 | 346.6 | 1.50 | 0.256 | +4.2 | +2.5 | 4.52 | 23.4 | 0.73 |
| ff | 37 | 349.0 | 344.4 | 1.34 | 0.222 | +9.8 | +8.4 | 4.06 | 23.6 | 0.71 |
| sf | 27 | 360.9 | 354.7 | 1.73 | 0.333 | -9.7 | -12.2 | 4.86 | 25.8 | 0.74 |
| sf | 37 | 356.7 | 351.2 | 1.55 | 0.295 | -3.0 | -5.1 | 4.37 | 26.1 | 0.69 |
| fs | 27 | 336.6 | 329.8 | 2.05 | 0.246 | +11.8 | +9.8 | 7.20 | 25.8 | 0.71 |
| fs | 37 | 335.1 | 329.0 | 1.84 | 0.205 | +15.5 | +14.0 | 6.39 | 26.0 | 0.68 |

The quarter-step run at tt agreed within 0.008% in k, 0.004 percentage points in the period spread and 0.025 mV in the VPD extremes. The loop's linearity is at worst 2.22% (ss, 27 C), against 1.82% for the base, and the least VPD swing of one period is 0.494 V (sf, 27 C), so no period fired part-way. T_wait grew by under 1 ns with Mx's larger gate (25.1 ns for the base at tt, 27 C).

## What it showed

A longer Mr at the same W/L lifted the loop's maxima by 11 to 13 mV at every corner against attempt 2 (sf, 27 C from -24.6 to -12.2 mV, fs, 37 C from +4.4 to +15.5 mV) and the 1 uA point at 1.6 V by 4 mV, as the scan ranked it. The window now spans 28 mV, from -12.2 to +15.5 mV, so about 4 mV remain at each end.

Three figures moved away from the base and stay inside their budgets. The period spread rose from 0.060% to 0.351%, and the quarter step reproduced it, so it is the circuit's own and not the step's. We have not found its cause. The mean I0 over 0.30 to 0.87 V at tt, 27 C, 1.8 V is 198.6 uA against the base's 60.5 uA. The VL shift rose from 7.32 to 7.79 mV at ss, 27 C with Mr's larger gate on STO (6.4 against 3.3 um2). k at 1 nA rose by 4 to 6 Hz/nA, as the smaller overshoot shortens the VPD swing (at tt, 27 C the maximum lies 2.5 mV above VH against the base's 8.9 mV).

These runs cover the charge, hysteresis, delay and loop benches. The hand checks (make hand, make sizing, make delay-hand) and the whole-pixel benches were not run with these sizes, and the loop was not run at 1.6 V.

## Outcome

The base variant took these sizes after this record was written. Its sections in doc/results.md ("Charging path" and "Loop of the drawn cells") give the figures of the CI run, and the hand checks are run there with the new sizes.
