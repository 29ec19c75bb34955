# nfet_drive, attempt 2: a sweep of the contact columns on the short cells

## Layout

The short nfet_01v8 and pfet_01v8 sizes were drawn at each contact count in turn, with nothing else changed. The three short sizes of each type got one to four contact columns, and the W = 2 um nfets of one and of eight fingers got one to six. The gallery module keeps these 32 cells as SWEPT_COLUMNS. Its set DRIVE_SWEEP adds the gallery's three nfet_01v8_lvt cells unchanged, so the nfet_lvt_drive row of the same run is measured on real cells.

## Run

The run is the make target `attempt-drive-sweep`, which CI does not run. It draws the 35 cells of DRIVE_SWEEP into build/attempts/drive_sweep, writes their netlists and the mos_drive bench beside them, and then runs `signoff run signoff/attempts/primitives.toml -D set=drive_sweep` against the locked primitives limits. Its logs go to build/signoff/primitives-drive_sweep and its table of drive errors to build/attempts/drive_sweep/table.md.

The figures below come from

```
taskset -c 0,1 make attempt-drive-sweep
```

at commit 69588c4, with signoff 1.6c. The deck build/attempts/drive_sweep/benches/mos_drive.sp had sha256 f24a14427d00. DRC, LVS and extraction passed on all 35 cells, and the verdict was OPEN, because the failing drive rows are on the pending list. The row figure of this run, 11.95% at ff 27 C on the one-column nfet_01v8_w2_l0p15_nf1, is the worst over all swept cells and belongs to no gallery. The table gives each cell's own worst error over the ten corner-temperatures.

The sweep was first run twice as scratch runs, in a checkout of commit 060efdf with the gallery list edited, and neither was kept. The later of them had a deck of sha256 5fbdffd33e0e, which differs from this one because it held no nfet_01v8_lvt cell. Every figure of the table below equals that run's to the two decimals it gave, and so does its row figure. The MOS generator has changed since 060efdf, but not in these cells. We drew all 35 with the generator of 060efdf and compared them with the current drawings layer by layer in KLayout, and no shape or label differed. That comparison was a scratch script and is not kept.

## Result

Every nfet cell was worst at ff 27 C.

| size | 1 column (%) | 2 (%) | 3 (%) | 4 (%) | 5 (%) | 6 (%) | least error at |
|---|---|---|---|---|---|---|---|
| W 0.42 um, 1 finger | -6.92 | -4.95 | -4.40 | -4.26 | | | 4 columns |
| W 1 um, 2 fingers | -6.18 | -5.38 | -5.77 | -6.70 | | | 2 columns |
| W 2 um, 1 finger | -11.95 | -5.42 | -5.50 | -6.43 | -7.49 | -8.60 | 2 columns |
| W 2 um, 8 fingers | -10.34 | -7.50 | -6.69 | -7.31 | -8.20 | -9.20 | 3 columns |

All cells have L = 0.15 um. The best of the eight-finger cell, 6.69% at ff 27 C on nfet_01v8_w2_l0p15_nf8_gboth_c3, is the best the sweep gives for the row. The three nfet_01v8_lvt cells came out as in the gallery, the worst at -4.06% (nfet_01v8_lvt_w0p42_l0p15_nf1_c4, ff 27 C).

## What it showed

On the W = 1 and 2 um cells the error has its least value at two or three columns. We read this as the Results note does in its section "Primitive gallery". One column leaves the contact resistance high, and beyond three the extra columns move the middle of the contact array away from the gate faster than they cut the contact resistance. The best figures, 5.42% at one finger and 6.69% at eight, agree with the 5.4% and 6.7% reported for the first sweep.

One thing differs from the earlier summary in that section. On the W = 0.42 um cell the error still fell at four columns, the end of the sweep, so for that size the least error is not at two or three columns. That cell is inside the row's limit from two columns on. Counts above four were not tried on it.

No count brings the eight-finger cell inside the limit. The gallery now keeps the best count of this sweep for each short cell (nfet_drive, attempt 3).
