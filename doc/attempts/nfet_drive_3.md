# nfet_drive, attempt 3: the gallery with the best contact count of each short cell

## Layout

The gallery keeps, for each short nfet_01v8 cell (L = 0.15 um), the contact count that gave the least error in the sweep of nfet_drive, attempt 2. It has held these counts since commit 6c2a11e. The longer cells are unchanged.

| cell | W (um) | L (um) | fingers | contact columns |
|---|---|---|---|---|
| nfet_01v8_w0p42_l0p15_nf1_c4 | 0.42 | 0.15 | 1 | 4 |
| nfet_01v8_w1_l0p15_nf2_c2 | 1 | 0.15 | 2 | 2 |
| nfet_01v8_w2_l0p15_nf8_gboth_c3 | 2 | 0.15 | 8 | 3 |

## Run

The run is the gallery's own sign-off, the make target `signoff-primitives`, which CI runs as part of `make test`. It builds every view into build/ and runs `signoff run signoff/primitives.toml`. The figures below come from

```
taskset -c 0,1 make signoff-primitives
```

at commit 69588c4, with signoff 1.6c. The deck build/benches/mos_drive.sp had sha256 5ef0f386b28a, the same as in the run of the Results note, section "Primitive gallery", and in the earlier run of this record in a checkout of commit 060efdf. DRC, LVS and extraction passed on every cell of the configuration, and the verdict was OPEN. The figures below were read from this run's logs by the gallery section of the Results generator (pallet_pixel.analysis.results), the code that `make results` uses.

## Result

The row came out at 6.69% at ff 27 C, on nfet_01v8_w2_l0p15_nf8_gboth_c3 (W 2 um, L 0.15 um, 8 fingers), the same figure as in the Results note and in the earlier run.

| cell | worst error (%) | at |
|---|---|---|
| nfet_01v8_w0p42_l0p15_nf1_c4 | -4.26 | ff 27 C |
| nfet_01v8_w1_l0p15_nf2_c2 | -5.38 | ff 27 C |
| nfet_01v8_w2_l0p15_nf8_gboth_c3 | -6.69 | ff 27 C |

The longer nfet_01v8 cells stay inside the row's limit, the worst of them at -3.42% (nfet_01v8_w2_l0p5_nf4_d1_c3, ff 27 C).

## What it showed

With the best contact count on every short cell, two of the three are still outside the row's limit, so the contact count alone cannot close it. The comment above row nfet_drive in the locked primitives specification gives the reason. The extracted devices keep the model's default source and drain resistance, and the extraction adds the contact and diffusion resistance on top of it, so part of the series resistance is counted twice. The run with nrd = nrs = 0 that the comment quotes was not repeated for this record.
