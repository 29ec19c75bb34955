# pfet_drive, attempt 1: six and eight contact columns on the short pfets

## Layout

The first gallery drew the short pfet_01v8 cells (L = 0.15 um) with six to eight contact columns in each source and drain region. This is the gallery of commit 64369c9, which commit d47432d kept unchanged. The longer pfet cells (L = 0.5 and 4 um) were drawn as they are now, and the four Schmitt trigger sizes were not in the gallery yet.

| cell | W (um) | L (um) | fingers | contact columns |
|---|---|---|---|---|
| pfet_01v8_w0p42_l0p15_nf1_c6 | 0.42 | 0.15 | 1 | 6 |
| pfet_01v8_w1_l0p15_nf2_c6 | 1 | 0.15 | 2 | 6 |
| pfet_01v8_w2_l0p15_nf8_gboth_c8 | 2 | 0.15 | 8 | 8 |

## Run

This is the run of nfet_drive, attempt 1, which gives both rows. It was made again for this record in a clean checkout of commit d47432d, with that commit's own signoff configuration and limits file, whose corners and drive rows are those of the locked primitives specification:

```
PYTHONPATH=src python3 -m pallet_pixel.build gds --out build
PYTHONPATH=src python3 -m pallet_pixel.build netlist --out build
mkdir -p build/benches
PYTHONPATH=src python3 -c "from pallet_pixel import gallery; open('build/benches/mos_drive.sp', 'w').write(gallery.mos_drive_deck())"
signoff run signoff/primitives.toml
```

The run used signoff 1.6c, and the deck build/benches/mos_drive.sp had sha256 6da24d13dbb2. DRC, LVS and extraction passed on all 13 cells. The verdict was FAIL, because the pending list of that commit did not name the drive rows yet. A checkout of commit 64369c9 gave the same row figures.

## Result

The row came out at 9.60% at fs 27 C, on pfet_01v8_w2_l0p15_nf8_gboth_c8 (W 2 um, L 0.15 um, 8 fingers). This is the 9.6% reported for this layout before.

| cell | worst error (%) | at |
|---|---|---|
| pfet_01v8_w0p42_l0p15_nf1_c6 | -4.60 | ff 27 C |
| pfet_01v8_w1_l0p15_nf2_c6 | -7.38 | fs 27 C |
| pfet_01v8_w2_l0p15_nf8_gboth_c8 | -9.60 | fs 27 C |

## What it showed

As with the nfets, every drawn pfet came out weaker than its kit device, and the cells with the most contact columns lost the most. The next attempt swept the column count on each size (pfet_drive, attempt 2).
