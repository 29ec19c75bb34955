# pallet-pixel

pallet-pixel is a Python library of layout primitives for SKY130 analog cells,
drawn with klayout.db, and the pixel it was written for: a pulse-frequency
modulated (PFM) light-to-frequency stimulator pixel for a sub-retinal implant,
running from 1.8 V. The photocurrent discharges an integration capacitor, a
Schmitt trigger fires when the node falls to its lower threshold, and a
charging path resets it to the upper one, so the output pulse rate follows
the light.

Every cell is drawn by our own generators. No kit PCell or cell is copied.
Each layout comes with a schematic netlist made from the same parameters, so
LVS compares the drawing against what the generator meant.

## What is built now

| part | module | state |
|---|---|---|
| multi-finger MOS (nfet_01v8, nfet_01v8_lvt, pfet_01v8) | `pallet_pixel.primitives.mos` | drawn, gallery of 17 sizes signed off for DRC, LVS and extraction |
| p+ tap guard ring | `pallet_pixel.primitives.guard_ring` | drawn, used around every cell of the pixel |
| six-transistor Schmitt trigger (input pair nfet_01v8_lvt) | `pallet_pixel.cells.schmitt` | drawn from `variants/base.yaml`, hysteresis bench at 10 corner-temperatures (DC thresholds, the current on the falling branch, VL at the VPD slopes of 1 and 30 nA and VH on a ramp at the charging slope, with the pixel's load on its output), hand thresholds checked by `make hand`, and 53 size cases signed off for DRC and LVS |
| interdigitated n+ finger photodiode (pw2nd segments) in its own p+ ring | `pallet_pixel.primitives.photodiode` | drawn from `variants/base.yaml`, three gallery sizes and 10 size cases signed off for DRC and LVS |
| MiM integration capacitor (cap_mim_m3_1 units stacked with cap_mim_m3_2, in a ring of dummies) | `pallet_pixel.primitives.mim` | drawn from `variants/base.yaml`, three gallery arrays signed off with their extracted capacitance, checked against the hand value by `make mim-check`, and 10 size cases signed off for DRC and LVS |
| charging path (Mx and Mr, nfet_01v8_lvt in series from VDD to VPD) | `pallet_pixel.cells.charge_path` | drawn from `variants/base.yaml` and wired by the router, charge bench at 10 corner-temperatures and at 1.8 and 1.6 V, headroom against the Schmitt trigger's VH by `make headroom`, hand I0 checked by `make sizing`, and 12 size cases signed off for DRC and LVS |
| delay cell and output driver (inverter 1 with a MOS load, then an OUT driver and an OUTI copy) | `pallet_pixel.cells.delay_cell` | drawn from `variants/base.yaml` and wired by the router, delay bench at 10 corner-temperatures, hand delays checked by `make delay-hand`, and 48 size cases signed off for DRC and LVS |
| pixel variant file | `pallet_pixel.variant` | YAML read into frozen dataclasses, ranges held with their reasons |
| guard-ring and light-window check | `pallet_pixel.checks.ring_check` | `make check-rings`: every built Schmitt trigger, photodiode, charging path and delay cell, alone and in the pixel, sits in a closed p+ ring that holds its diffusion, and no metal crosses a light window |
| hand sizing of the whole pixel | `pallet_pixel.analysis.pixel_hand`, `pallet_pixel.analysis.kit` | `make pixel-hand`: C_total from the kit's own MiM and diode models, the Schmitt trigger's gates and a wiring estimate, against the cap bench (our own rows at 27 and 37 C and a quarter-step row at tt), and f at the ten transfer points and T_pulse at 30 nA against the transfer bench, at tt, 27 C |
| diode segment check | `pallet_pixel.checks.diode_check` | `make check-diodes`: each photodiode segment in signoff's extracted netlist against the schematic, in area and perimeter, which signoff's LVS does not compare |
| Manhattan router on li1, met1 and met2 | `pallet_pixel.route` | routes nets of pins round obstacles on one 0.46 um track grid. Three gallery cells of nfets wired by it (a channel, a crossing, a detour round a wall) signed off for DRC, LVS and extraction, and a planted met1 spacing cut caught by DRC |
| loop of the drawn cells (Schmitt trigger, charging path, delay cell, photodiode and the base MiM array, Iph on VPD, OUT into the electrode) | `pallet_pixel.loop_bench`, `pallet_pixel.analysis.loop` | k at 1, 3, 10 and 30 nA, linearity, k spread, period spread, VPD extremes and the supply current at 10 nA as our own rows at 10 corner-temperatures, the 10 nA point alone at VDD = 1.6 V, the 1 and 30 nA points again at a quarter of the step at tt, checked by `make loop` with the loop's VPD maximum against the Schmitt trigger's VH at 1.8 and 1.6 V and the supply current against a hand estimate |
| whole pixel (the strip of ringed cells under the stacked MiM array, the photodiode beside it, a 10 x 22 um slot kept for the nfet mirror of the second release) | `pallet_pixel.cells.pfm_pixel` | drawn and netlisted from `variants/base.yaml`, wired by the router, VPD through a via stack in the met3 plate, signed off for DRC, LVS and extraction with the core size rows, its rings and window checked by `make check-rings` |
| transfer bench of the whole pixel (Iph on VPD, OUT into the electrode, probed at its ports only) | `pallet_pixel.transfer_bench`, `pallet_pixel.analysis.transfer` | k at ten points from 1 to 30 nA, the gain and linearity, duty, pulse width and VPD fall and rise at 30 nA, the supply current at 20 nA and the period spread of every point at 10 corner-temperatures and at 1.6 and 2.0 V; `make transfer` checks the 1 and 30 nA points against a quarter of the step at tt and prints the dead time at 30 nA against 2% of the period |
| mirrors | | not yet, listed in `signoff/pending` |

The figures of the last runs are in `doc/results.md` and the design review
table in `doc/design_review.rst`.

## Set-up and use

The machine needs the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, Netgen,
KLayout and `signoff`. Then:

```
make          # every layout, netlist and generated bench, then signoff on each configuration
make test     # the same build, pytest, the ring check, signoff on every configuration once, the diode check, the hand calculations (thresholds, I0, delays, and C_total, f and T_pulse of the whole pixel), the headroom join, the loop's convergence, VH joins and supply estimate, the transfer bench's convergence and dead time, the MiM check, the review decks, doc/results.md
```

Both install the Python packages of `pyproject.toml` with pip when `build/` has
no record of it, so they are the whole set-up. The package is imported from
this checkout's `src` through `PYTHONPATH`, which the Makefile sets.

Layouts land in `build/gds/CELL.gds` and schematic netlists in
`build/spice/CELL.spice`. Nothing under `build/` is committed.

The size cases in `tests/cases/variants/sizes.yaml` (Schmitt trigger),
`photodiode_sizes.yaml`, `mim_sizes.yaml`, `charge_path_sizes.yaml` and
`delay_cell_sizes.yaml` change one or two keys of the base variant each: the sizes where a random draw once found DRC errors, both ends of
every range, and values beyond a range, which the loader must refuse with its
reason. `make` draws each case that the loader takes as a cell of its own name
(`schmitt_m2_l_5`, `photodiode_pitch_5` or `mim_rows_8`, for example), and
`signoff/pfm_pixel.toml` signs it off for DRC and LVS beside the cells
themselves. `.ci/run` does the whole job from a
clean clone, installing what it needs, and prints the time of each step.

## Sign-off

`signoff` is a tool this project needs and does not contain. It reads
`signoff/primitives.toml` (the MOS, photodiode, MiM and routed gallery) and `signoff/pfm_pixel.toml` (the
pixel and its cells), runs DRC, LVS, extraction and our benches at every
corner, and compares the figures with the locked specification in
`signoff/*.limits.toml`. The last line of a run is its verdict:

| last line | meaning |
|---|---|
| `SIGNOFF PASS` | every check passed: only this is signed off |
| `SIGNOFF OPEN` | every check that failed is on `signoff/pending`, which holds the reason and figure of each open row |
| `SIGNOFF FAIL` or `SIGNOFF ERROR` | something failed that is not on the list, or the configuration can't be read; CI fails |

A row leaves `signoff/pending` only when what it names passes.

### Drive-row attempts

The rows nfet_drive and pfet_drive are out of reach under the extraction at
L = 0.15 um, and each of their three attempts has a record in `doc/attempts`.
The first two attempts are layouts that the gallery no longer holds, so each
has its own make target, which neither `make` nor `make test` runs:

| target | cells | attempt |
|---|---|---|
| `make attempt-drive-first` | the first gallery, 13 MOS cells | 1 |
| `make attempt-drive-sweep` | one to six contact columns on the short cells, 32 MOS cells, and the three nfet_01v8_lvt gallery cells | 2 |
| `make signoff-primitives` | the gallery as it stands | 3 |

An attempt target writes its layouts, netlists, bench and a table of each
cell's worst drive error to `build/attempts/SET`, and runs
`signoff/attempts/primitives.toml` with `-D set=SET` against the locked
primitives limits. That configuration is named after the gallery's so that its
failing drive rows fall under the same rows of `signoff/pending`, and its logs
go to `build/signoff/primitives-SET`, apart from CI's.

### Headroom attempts at 1.6 V

The charging path's headroom at 1.6 V was tried with three sizings of Mx and
Mr, each a variant under `variants/attempts` with a record in `doc/attempts`
(headroom_1v6_1 to headroom_1v6_3). The third met every budget of the loop at
every corner, and the base variant now draws it. Neither `make` nor `make
test` runs these targets.

| target | variant | attempt |
|---|---|---|
| `make attempt-headroom-base` | the base sizes, as the reference | |
| `make attempt-headroom-1` | Mr 6.6/0.5 um | 1 |
| `make attempt-headroom-2` | Mx 16/0.5 um in two fingers, Mr 4.4/1 um | 2 |
| `make attempt-headroom-3` | Mx 16/0.5 um in two fingers, Mr 5.3/1.2 um | 3 |

A target draws the loop's five cells (Schmitt trigger, charging path, delay
cell, photodiode and MiM array) and the delay and loop decks from its variant
into `build/attempts/headroom_1v6_N`, and runs `signoff/attempts/pfm_pixel.toml`
with `-D set=headroom_1v6_N` against the locked pixel limits, with the
hysteresis, charge, delay and loop benches. That configuration is named after
the pixel's, so the pending rows that need the whole pixel cover it, and its
logs go to `build/signoff/pfm_pixel-headroom_1v6_N`. The attempt's budgets, per
corner and temperature, are written to `build/attempts/headroom_1v6_N/table.md`.
A target takes about 8 minutes on two cores.

### Design runs outside CI

Three studies keep their figures in `doc/studies`, and `make results` prints
them. Neither `make` nor `make test` runs them.

| target | what it runs | kept table |
|---|---|---|
| `make loop-steps` | the loop bench's 1 and 30 nA points at T / 2000 and T / 8000, at ff and fs, 27 C, on the extracted cells of the last pfm_pixel signoff run | `loop_steps.tsv` |
| `make feedback-shrunk` | a copy of the project with `tests/faults/st_feedback_shrunk.patch` applied, the loop's cells drawn and extracted there, and the hysteresis and loop benches at tt (`M3_L=` and `M6_L=` set other lengths) | `feedback_shrunk.tsv` |
| `make pixel-parasitics` | the transfer bench's 1 and 30 nA points at tt, 27 C on the pixel extracted with "rc" and with "c", for the cost of a period | `pixel_parasitics.tsv` |
