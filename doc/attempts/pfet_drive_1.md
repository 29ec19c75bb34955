# pfet_drive, attempt 1: six and eight contact columns on the short pfets

## Layout

The first gallery drew the short pfet_01v8 cells (L = 0.15 um) with six to eight contact columns in each source and drain region. This is the gallery of commit 64369c9, which commit d47432d kept unchanged, and the gallery module keeps it as the set DRIVE_FIRST. The longer pfet cells (L = 0.5 and 4 um) were drawn as they are now, and the four Schmitt trigger sizes were not in the gallery yet.

| cell | W (um) | L (um) | fingers | contact columns |
|---|---|---|---|---|
| pfet_01v8_w0p42_l0p15_nf1_c6 | 0.42 | 0.15 | 1 | 6 |
| pfet_01v8_w1_l0p15_nf2_c6 | 1 | 0.15 | 2 | 6 |
| pfet_01v8_w2_l0p15_nf8_gboth_c8 | 2 | 0.15 | 8 | 8 |

## Run

This is the run of nfet_drive, attempt 1, which gives both rows and describes the make target:

```
taskset -c 0,1 make attempt-drive-first
```

It ran at commit 69588c4 with signoff 1.6c, and the deck build/attempts/drive_first/benches/mos_drive.sp had sha256 6da24d13dbb2. DRC, LVS and extraction passed on all 13 cells, and the verdict was OPEN. The earlier run of this record, in a clean checkout of commit d47432d, used a deck of the same sha256 and gave the same figures to the two decimals given here, and the 13 cells are drawn with the same shapes now as at d47432d.

## Result

The row came out at 9.60% at fs 27 C, on pfet_01v8_w2_l0p15_nf8_gboth_c8 (W 2 um, L 0.15 um, 8 fingers).

| cell | worst error (%) | at |
|---|---|---|
| pfet_01v8_w0p42_l0p15_nf1_c6 | -4.60 | ff 27 C |
| pfet_01v8_w1_l0p15_nf2_c6 | -7.38 | fs 27 C |
| pfet_01v8_w2_l0p15_nf8_gboth_c8 | -9.60 | fs 27 C |

The longer pfet_01v8 cells of this gallery stay inside the row's limit, the worst of them at -2.53% (pfet_01v8_w2_l0p5_nf4_d1_c4, ff 27 C).

## What it showed

As with the nfets, every drawn pfet came out weaker than its kit device, and the cells with the most contact columns lost the most. The next attempt swept the column count on each size (pfet_drive, attempt 2).
