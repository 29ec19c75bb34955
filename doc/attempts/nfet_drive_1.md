# nfet_drive, attempt 1: four to six contact columns on the short nfets

## Layout

The first gallery drew the short nfet_01v8 cells (L = 0.15 um) with four to six contact columns in each source and drain region. This is the gallery of commit 64369c9, which commit d47432d kept unchanged, and the gallery module keeps it as the set DRIVE_FIRST. The longer nfet cells (L = 0.5 and 4 um) were drawn as they are now, and the four Schmitt trigger sizes were not in the gallery yet.

| cell | W (um) | L (um) | fingers | contact columns |
|---|---|---|---|---|
| nfet_01v8_w0p42_l0p15_nf1_c4 | 0.42 | 0.15 | 1 | 4 |
| nfet_01v8_w1_l0p15_nf2_c4 | 1 | 0.15 | 2 | 4 |
| nfet_01v8_w2_l0p15_nf8_gboth_c6 | 2 | 0.15 | 8 | 6 |

## Run

The run is the make target `attempt-drive-first`, which CI does not run. It draws the 13 MOS cells of the first gallery with the current generator into build/attempts/drive_first, writes their netlists and the mos_drive bench beside them, and then runs `signoff run signoff/attempts/primitives.toml -D set=drive_first` against the locked primitives limits. Its logs go to build/signoff/primitives-drive_first and its table of drive errors to build/attempts/drive_first/table.md.

The figures below come from

```
taskset -c 0,1 make attempt-drive-first
```

at commit 69588c4, with signoff 1.6c. The deck build/attempts/drive_first/benches/mos_drive.sp had sha256 6da24d13dbb2. DRC, LVS and extraction passed on all 13 cells, and the verdict was OPEN, because the failing drive rows are on the pending list.

An earlier run of this record was made in a clean checkout of commit d47432d with that commit's own configuration. Its deck had the same sha256, and its figures are the same to the two decimals given here. The generator has changed since d47432d, but not in these cells. We drew all 13 with the generator of d47432d and compared them with the current drawings layer by layer in KLayout, and no shape or label differed. That comparison was a scratch script and is not kept.

## Result

The row came out at 9.20% at ff 27 C, on nfet_01v8_w2_l0p15_nf8_gboth_c6 (W 2 um, L 0.15 um, 8 fingers).

| cell | worst error (%) | at |
|---|---|---|
| nfet_01v8_w0p42_l0p15_nf1_c4 | -4.26 | ff 27 C |
| nfet_01v8_w1_l0p15_nf2_c4 | -6.70 | ff 27 C |
| nfet_01v8_w2_l0p15_nf8_gboth_c6 | -9.20 | ff 27 C |

The longer nfet_01v8 cells of this gallery stay inside the row's limit, the worst of them at -3.42% (nfet_01v8_w2_l0p5_nf4_d1_c3, ff 27 C).

## What it showed

Every drawn cell came out weaker than its kit device, and the cells with the most contact columns lost the most. This gallery alone cannot tell whether the column count is the cause, since the widest cells also have the most columns, so the next attempt swept the column count on each size (nfet_drive, attempt 2).
