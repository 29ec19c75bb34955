# pfet_drive, attempt 2: a sweep of the contact columns on the short cells

## Layout

The three short pfet_01v8 sizes (L = 0.15 um) were drawn with one to four contact columns in each source and drain region, with nothing else changed. The same run swept the short nfets (nfet_drive, attempt 2), and that record lists the set of cells. No one-finger W = 2 um pfet was drawn, and no pfet got more than four columns.

## Run

This is the run of nfet_drive, attempt 2, which gives both rows and describes the make target:

```
taskset -c 0,1 make attempt-drive-sweep
```

It ran at commit 69588c4 with signoff 1.6c, and the deck build/attempts/drive_sweep/benches/mos_drive.sp had sha256 f24a14427d00. DRC, LVS and extraction passed on all 35 cells, and the verdict was OPEN. The row figure of this run, 12.74% at fs 27 C on the one-column pfet_01v8_w2_l0p15_nf8_gboth, is the worst over all swept cells and belongs to no gallery. The table gives each cell's own worst error over the ten corner-temperatures.

The earlier scratch run in a checkout of commit 060efdf, which was not kept, gave every figure of the table below to the two decimals given here, and the same row figure. The swept cells are drawn with the same shapes now as at 060efdf.

## Result

| size | 1 column (%) | 2 (%) | 3 (%) | 4 (%) | worst at | least error at |
|---|---|---|---|---|---|---|
| W 0.42 um, 1 finger | -9.35 | -5.99 | -5.04 | -4.74 | ff 27 C | 4 columns |
| W 1 um, 2 fingers | -7.86 | -5.68 | -5.49 | -5.94 | fs 27 C | 3 columns |
| W 2 um, 8 fingers | -12.74 | -8.07 | -6.92 | -7.02 | fs 27 C | 3 columns |

The best of the eight-finger cell, 6.92% at fs 27 C on pfet_01v8_w2_l0p15_nf8_gboth_c3, is the best the sweep gives for the row.

## What it showed

The pfets follow the nfets. On the W = 1 and 2 um cells the least error is at three columns, and on the W = 0.42 um cell the error still fell at four, the end of the sweep. The earlier summary in the Results note, section "Primitive gallery", gave no pfet figure from the first sweep, so there is nothing to compare these with. It places the least error at two or three columns, which does not hold for the W = 0.42 um cell. That cell is inside the row's limit from four columns on.

No count brings the eight-finger cell inside the limit. The gallery now keeps the best count of this sweep for each short cell (pfet_drive, attempt 3).
