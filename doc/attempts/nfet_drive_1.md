# nfet_drive, attempt 1: four to six contact columns on the short nfets

## Layout

The first gallery drew the short nfet_01v8 cells (L = 0.15 um) with four to six contact columns in each source and drain region. This is the gallery of commit 64369c9, which commit d47432d kept unchanged. The longer nfet cells (L = 0.5 and 4 um) were drawn as they are now, and the four Schmitt trigger sizes were not in the gallery yet.

| cell | W (um) | L (um) | fingers | contact columns |
|---|---|---|---|---|
| nfet_01v8_w0p42_l0p15_nf1_c4 | 0.42 | 0.15 | 1 | 4 |
| nfet_01v8_w1_l0p15_nf2_c4 | 1 | 0.15 | 2 | 4 |
| nfet_01v8_w2_l0p15_nf8_gboth_c6 | 2 | 0.15 | 8 | 6 |

## Run

The figures below were made again for this record, in a clean checkout of commit d47432d with that commit's own signoff configuration and limits file. Its corners and drive rows are those of the locked primitives specification, which has since added only the out_of_reach lists. The build of that commit has no benches target, so the bench deck was written from the gallery module:

```
PYTHONPATH=src python3 -m pallet_pixel.build gds --out build
PYTHONPATH=src python3 -m pallet_pixel.build netlist --out build
mkdir -p build/benches
PYTHONPATH=src python3 -c "from pallet_pixel import gallery; open('build/benches/mos_drive.sp', 'w').write(gallery.mos_drive_deck())"
signoff run signoff/primitives.toml
```

The run used signoff 1.6c, and the deck build/benches/mos_drive.sp had sha256 6da24d13dbb2. DRC, LVS and extraction passed on all 13 cells. The verdict was FAIL, because the pending list of that commit did not name the drive rows yet. A checkout of commit 64369c9, built and run the same way, gave the same row figures, and per-cell figures that differ only past the sixth digit.

## Result

The row came out at 9.20% at ff 27 C, on nfet_01v8_w2_l0p15_nf8_gboth_c6 (W 2 um, L 0.15 um, 8 fingers). This is the 9.2% reported for this layout before.

| cell | worst error (%) | at |
|---|---|---|
| nfet_01v8_w0p42_l0p15_nf1_c4 | -4.26 | ff 27 C |
| nfet_01v8_w1_l0p15_nf2_c4 | -6.70 | ff 27 C |
| nfet_01v8_w2_l0p15_nf8_gboth_c6 | -9.20 | ff 27 C |

## What it showed

Every drawn cell came out weaker than its kit device, and the cells with the most contact columns lost the most. This gallery alone cannot tell whether the column count is the cause, since the widest cells also have the most columns, so the next attempt swept the column count on each size (nfet_drive, attempt 2).
