# pfet_drive, attempt 3: the gallery with the best contact count of each short cell

## Layout

The gallery keeps, for each short pfet_01v8 cell (L = 0.15 um), the contact count that gave the least error in the sweep of pfet_drive, attempt 2. It has held these counts since commit 6c2a11e. The longer cells are unchanged.

| cell | W (um) | L (um) | fingers | contact columns |
|---|---|---|---|---|
| pfet_01v8_w0p42_l0p15_nf1_c4 | 0.42 | 0.15 | 1 | 4 |
| pfet_01v8_w1_l0p15_nf2_c3 | 1 | 0.15 | 2 | 3 |
| pfet_01v8_w2_l0p15_nf8_gboth_c3 | 2 | 0.15 | 8 | 3 |

## Run

This is the run of nfet_drive, attempt 3, which gives both rows:

```
taskset -c 0,1 make signoff-primitives
```

It ran at commit 69588c4 with signoff 1.6c, and the deck build/benches/mos_drive.sp had sha256 5ef0f386b28a, as in the run of the Results note, section "Primitive gallery". DRC, LVS and extraction passed on every cell of the configuration, and the verdict was OPEN.

## Result

The row came out at 6.92% at fs 27 C, on pfet_01v8_w2_l0p15_nf8_gboth_c3 (W 2 um, L 0.15 um, 8 fingers), the same figure as in the Results note and in the earlier run in a checkout of commit 060efdf.

| cell | worst error (%) | at |
|---|---|---|
| pfet_01v8_w0p42_l0p15_nf1_c4 | -4.74 | ff 27 C |
| pfet_01v8_w1_l0p15_nf2_c3 | -5.49 | fs 27 C |
| pfet_01v8_w2_l0p15_nf8_gboth_c3 | -6.92 | fs 27 C |

The longer pfet_01v8 cells stay inside the row's limit, the worst of them at -3.14% (pfet_01v8_w1_l0p45_nf1, ff 27 C).

## What it showed

With the best contact count on every short cell, two of the three are still outside the row's limit, so the contact count alone cannot close it. The comment above row nfet_drive in the locked primitives specification gives the reason, which holds for the pfets too. The extracted devices keep the model's default source and drain resistance, and the extraction adds the contact and diffusion resistance on top of it, so part of the series resistance is counted twice. The run with nrd = nrs = 0 that the comment quotes was not repeated for this record.
