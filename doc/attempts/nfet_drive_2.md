# nfet_drive, attempt 2: a sweep of the contact columns on the short cells

## Layout

The short nfet_01v8 and pfet_01v8 sizes were drawn at each contact count in turn, with nothing else changed. The three short sizes of each type got one to four contact columns, and the W = 2 um nfets of one and of eight fingers got one to six. The MOS generator draws the same shapes at commit 060efdf, where this sweep was run, as at commits d47432d and 6c2a11e.

## Run

The first sweep was a scratch run that was not kept. It was run again for this record, also as a scratch run that is not in the repository. In a clean checkout of commit 060efdf the gallery list of the gallery module was replaced by

```python
GALLERY_MOS = tuple(
    [Mos("nfet_01v8", 0.42, 0.15, sd_contacts=c) for c in range(1, 5)]
    + [Mos("nfet_01v8", 1.0, 0.15, nf=2, sd_contacts=c) for c in range(1, 5)]
    + [Mos("nfet_01v8", 2.0, 0.15, sd_contacts=c) for c in range(1, 7)]
    + [Mos("nfet_01v8", 2.0, 0.15, nf=8, gate_contact="both", sd_contacts=c) for c in range(1, 7)]
    + [Mos("pfet_01v8", 0.42, 0.15, sd_contacts=c) for c in range(1, 5)]
    + [Mos("pfet_01v8", 1.0, 0.15, nf=2, sd_contacts=c) for c in range(1, 5)]
    + [Mos("pfet_01v8", 2.0, 0.15, nf=8, gate_contact="both", sd_contacts=c) for c in range(1, 5)]
)
```

and the cell list of signoff/primitives.toml by the 32 names that `PYTHONPATH=src python3 -m pallet_pixel.build names` prints, less schmitt. Then:

```
PYTHONPATH=src python3 -m pallet_pixel.build gds --out build
PYTHONPATH=src python3 -m pallet_pixel.build netlist --out build
PYTHONPATH=src python3 -m pallet_pixel.build benches --out build
signoff run signoff/primitives.toml
```

The run used signoff 1.6c and the limits file of commit 060efdf. The deck build/benches/mos_drive.sp had sha256 5fbdffd33e0e. DRC, LVS and extraction passed on all 32 cells, and the verdict was OPEN. The row figures of this run, 11.95% for nfets, are the worst over all swept cells and belong to no gallery. The table gives each cell's own worst error over the ten corner-temperatures.

## Result

Every nfet cell was worst at ff 27 C.

| size | 1 column (%) | 2 (%) | 3 (%) | 4 (%) | 5 (%) | 6 (%) | least error at |
|---|---|---|---|---|---|---|---|
| W 0.42 um, 1 finger | -6.92 | -4.95 | -4.40 | -4.26 | | | 4 columns |
| W 1 um, 2 fingers | -6.18 | -5.38 | -5.77 | -6.70 | | | 2 columns |
| W 2 um, 1 finger | -11.95 | -5.42 | -5.50 | -6.43 | -7.49 | -8.60 | 2 columns |
| W 2 um, 8 fingers | -10.34 | -7.50 | -6.69 | -7.31 | -8.20 | -9.20 | 3 columns |

All cells have L = 0.15 um. The best of the eight-finger cell, 6.69% at ff 27 C on nfet_01v8_w2_l0p15_nf8_gboth_c3, is the best the sweep gives for the row.

## What it showed

On the W = 1 and 2 um cells the error has its least value at two or three columns. We read this as the Results note does in its section "Primitive gallery". One column leaves the contact resistance high, and beyond three the extra columns move the middle of the contact array away from the gate faster than they cut the contact resistance. The best figures, 5.42% at one finger and 6.69% at eight, agree with the 5.4% and 6.7% reported for the first sweep.

One thing differs from the earlier summary in that section. On the W = 0.42 um cell the error still fell at four columns, the end of the sweep, so for that size the least error is not at two or three columns. That cell is inside the row's limit from two columns on. Counts above four were not tried on it.

No count brings the eight-finger cell inside the limit. The gallery now keeps the best count of this sweep for each short cell (nfet_drive, attempt 3).
