# Size cases of the MiM array, each a key of the mim section changed from
# variants/base.yaml. make draws every case without 'refused' as a cell of its
# own name, and signoff/pfm_pixel.toml signs it off for DRC and LVS. A refused
# case must be refused by the loader with that reason.
#
# source: low and high (a range at its ends, both values of stacked), past
# (beyond a range, or not true or false).

- {set: {mim.w: 4.0}, source: low}
- {set: {mim.w: 21.48}, source: high}
- {set: {mim.w: 3.995}, source: past, refused: "is outside 4.0 to 21.48 (from 4 um, the smallest unit of the extraction budget, to the widest unit that fits the 70 um core width with its ring)"}
- {set: {mim.w: 21.485}, source: past, refused: "is outside 4.0 to 21.48"}
- {set: {mim.l: 4.0}, source: low}
- {set: {mim.l: 15.585}, source: high}
- {set: {mim.l: 3.995}, source: past, refused: "is outside 4.0 to 15.585 (from 4 um, the smallest unit of the extraction budget, to the longest unit that fits the 50 um core height with its ring)"}
- {set: {mim.l: 15.59}, source: past, refused: "is outside 4.0 to 15.585"}
- {set: {mim.rows: 1}, source: low}
- {set: {mim.rows: 8}, source: high}
- {set: {mim.rows: 0}, source: past, refused: "is outside 1 to 8"}
- {set: {mim.rows: 9}, source: past, refused: "is outside 1 to 8 (4 um units fill the 70 x 50 um core with at most 12 columns (11 stacked) and 8 rows; with the ring that is at most 260 devices to extract, the budget)"}
- {set: {mim.columns: 1}, source: low}
- {set: {mim.columns: 12}, source: high}
- {set: {mim.columns: 0}, source: past, refused: "is outside 1 to 12"}
- {set: {mim.columns: 13}, source: past, refused: "is outside 1 to 12 (4 um units fill the 70 x 50 um core with at most 12 columns (11 stacked) and 8 rows; with the ring that is at most 260 devices to extract, the budget)"}
- {set: {mim.stacked: false}, source: low}
- {set: {mim.stacked: true}, source: high}
- {set: {mim.stacked: 1}, source: past, refused: "expected true or false, got 1"}
