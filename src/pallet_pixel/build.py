"""Write every layout, schematic netlist and generated bench: python -m pallet_pixel.build gds|netlist|benches|names [--set SET] [--out DIR]."""

import argparse
import itertools
import multiprocessing
import os
import pathlib
import sys

import klayout.db as db

from . import gallery, loop_bench, transfer_bench, variant
from .primitives import mim, photodiode
from .cells import charge_path, delay_cell, pfm_pixel, schmitt

HEADER = "* {cell}: schematic netlist written by python -m pallet_pixel.build from the generator parameters\n"


def new_layout() -> db.Layout:
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def mos_cells(devices):
    for device in devices:
        yield device.name, (lambda layout, d=device: gallery.mos_cell(layout, d)), gallery.mos_netlist(device)


def gallery_cells():
    yield from mos_cells(gallery.GALLERY_MOS)
    for sizes, ring in gallery.GALLERY_PHOTODIODES:
        name = photodiode.cell_name(sizes, ring)
        yield (name, (lambda layout, s=sizes, r=ring, n=name: photodiode.cell(layout, s, r, n)),
               photodiode.spice(sizes, name))
    for array in gallery.GALLERY_MIM:
        yield (gallery.mim_name(array), (lambda layout, a=array: gallery.mim_cell(layout, a)),
               gallery.mim_netlist(array))
    for spec in gallery.ROUTED:
        yield spec.name, (lambda layout, s=spec: gallery.routed_cell(layout, s)), gallery.routed_netlist(spec)


ROOT = pathlib.Path(__file__).resolve().parents[2]
VARIANT = ROOT / "variants" / "base.yaml"
SIZE_CASES = ROOT / "tests" / "cases" / "variants" / "sizes.yaml"
PHOTODIODE_SIZE_CASES = ROOT / "tests" / "cases" / "variants" / "photodiode_sizes.yaml"
MIM_SIZE_CASES = ROOT / "tests" / "cases" / "variants" / "mim_sizes.yaml"
DELAY_CELL_SIZE_CASES = ROOT / "tests" / "cases" / "variants" / "delay_cell_sizes.yaml"
CHARGE_PATH_SIZE_CASES = ROOT / "tests" / "cases" / "variants" / "charge_path_sizes.yaml"
# every list of size cases, one per generator
SIZE_CASE_FILES = (SIZE_CASES, PHOTODIODE_SIZE_CASES,
                   DELAY_CELL_SIZE_CASES,
                   MIM_SIZE_CASES, CHARGE_PATH_SIZE_CASES)

# the generator of each size case: draw(layout, variant, name) and netlist(variant, name)
CASE_GENERATORS = {"schmitt": (schmitt.draw, schmitt.netlist),
                   "photodiode": (photodiode.draw, photodiode.netlist),
                   "mim": (mim.draw, mim.netlist),
                   "delay_cell": (delay_cell.draw, delay_cell.netlist),
                   "charge_path": (charge_path.draw, charge_path.netlist)}


def pixel_cells(path=VARIANT, base: variant.Variant | None = None, whole: bool = True):
    """The pixel's cells, and with whole the pixel laid out from them."""
    base = base or variant.load(path)
    yield schmitt.CELL, (lambda layout: schmitt.draw(layout, base)), schmitt.netlist(base)
    yield photodiode.CELL, (lambda layout: photodiode.draw(layout, base)), photodiode.netlist(base)
    yield delay_cell.CELL, (lambda layout: delay_cell.draw(layout, base)), delay_cell.netlist(base)
    yield charge_path.CELL, (lambda layout: charge_path.draw(layout, base)), charge_path.netlist(base)
    yield mim.CELL, (lambda layout: mim.draw(layout, base)), mim.netlist(base)
    if whole:
        yield pfm_pixel.CELL, (lambda layout: pfm_pixel.draw(layout, base)), pfm_pixel.netlist(base)


def size_cells(paths=SIZE_CASE_FILES, base_path=VARIANT):
    """Each size case that the loader takes, as a cell of its own name."""
    base = variant.read_yaml(base_path)
    for path in paths:
        for case in variant.load_cases(path):
            if case.refused is None:
                chosen = variant.case_variant(case, base)
                draw, netlist = CASE_GENERATORS[case.generator]
                yield (case.cell, (lambda layout, chosen=chosen, name=case.cell, draw=draw: draw(layout, chosen, name)),
                       netlist(chosen, case.cell))


# the set of every signed-off cell; the others are gallery.ATTEMPT_SETS and the
# pixel attempts of ATTEMPT_VARIANTS
MAIN = "main"
ATTEMPT_VARIANTS = ROOT / "variants" / "attempts"


def pixel_attempts(folder: pathlib.Path = ATTEMPT_VARIANTS) -> dict[str, pathlib.Path]:
    """Each sizing attempt of the pixel's cells by name: variants/attempts/NAME.yaml."""
    return {path.stem: path for path in sorted(folder.glob("*.yaml"))}


def attempt_variant(name: str, folder: pathlib.Path = ATTEMPT_VARIANTS) -> variant.Variant:
    """The variant of one pixel attempt, whose name must be attempts/NAME, the path its benches name."""
    path = pixel_attempts(folder).get(name)
    if path is None:
        raise variant.VariantError(f"{folder}: no attempt {name}")
    chosen = variant.load(path)
    if chosen.name != f"attempts/{name}":
        raise variant.VariantError(f"{path}: name is {chosen.name!r}, expected 'attempts/{name}'")
    return chosen


def cells():
    yield from gallery_cells()
    yield from pixel_cells()
    yield from size_cells()


# cells that sit in a p+ guard ring, and those with a light window, by name prefix
RINGED = ("schmitt", "photodiode", "charge_path",
          "delay_cell")
WINDOWED = ("photodiode",)


def ringed_cells():
    """Each built layout that holds a ringed cell: (cell, cells to ring, cells with a window)."""
    for name, _, _ in cells():
        if name == pfm_pixel.CELL:
            yield name, list(pfm_pixel.RINGED), list(pfm_pixel.WINDOWED)
            continue
        kind = next((prefix for prefix in RINGED if name == prefix or name.startswith(prefix + "_")), None)
        if kind is not None:
            yield name, [name], [name] if kind in WINDOWED else []


def set_cells(name: str):
    """The cells of a set: every signed-off cell, a drive attempt's MOS cells, or the
    pixel's five cells drawn from a pixel attempt's variant."""
    if name == MAIN:
        return cells()
    if name in gallery.ATTEMPT_SETS:
        return mos_cells(gallery.ATTEMPT_SETS[name])
    return pixel_cells(base=attempt_variant(name), whole=False)


def write_gds(out: pathlib.Path, name: str = MAIN, workers: int | None = None,
              only: list[str] | None = None) -> list[pathlib.Path]:
    """Each cell of a set into its own GDS, spread over the cores this process may use.

    With only, just the named cells of the set are drawn; a name the set does
    not hold is an error.
    """
    out.mkdir(parents=True, exist_ok=True)
    names = [cell for cell, _, _ in set_cells(name)]
    if only is None:
        indices = list(range(len(names)))
    else:
        unknown = sorted(set(only) - set(names))
        if unknown:
            raise ValueError(f"not cells of the {name} set: {', '.join(unknown)}")
        indices = [index for index, cell in enumerate(names) if cell in only]
    workers = min(workers or len(os.sched_getaffinity(0)), len(indices)) or 1
    jobs = [(out, name, index) for index in indices]
    if workers == 1:
        return [_write_one(job) for job in jobs]
    # The routed cells with many fingers take most of the time, so the cells
    # are handed out one at a time.
    with multiprocessing.get_context("fork").Pool(workers) as pool:
        return pool.map(_write_one, jobs, chunksize=1)


def _write_one(job: tuple[pathlib.Path, str, int]) -> pathlib.Path:
    out, name, index = job
    cell, draw, _ = next(itertools.islice(set_cells(name), index, None))
    # no time stamp, so the same source gives the same GDS
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout = new_layout()
    # An error goes back to the parent as plain text: the router's errors hold
    # klayout.db boxes, which do not pickle, and the pool would wait forever.
    try:
        top = draw(layout)
    except Exception as error:
        raise RuntimeError(f"{cell}: {type(error).__name__}: {error}") from None
    if top.name != cell:
        raise RuntimeError(f"{cell}: the generator drew {top.name}")
    path = out / f"{cell}.gds"
    layout.write(str(path), options)
    return path


def write_netlists(out: pathlib.Path, name: str = MAIN) -> list[pathlib.Path]:
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for cell, _, netlist in set_cells(name):
        path = out / f"{cell}.spice"
        path.write_text(HEADER.format(cell=cell) + netlist)
        written.append(path)
    return written


BENCHES = {"mos_drive.sp": gallery.mos_drive_deck, "mim_cap.sp": gallery.mim_cap_deck,
           "delay.sp": lambda: delay_cell.bench(variant.load(VARIANT)),
           "loop.sp": lambda: loop_bench.bench(variant.load(VARIANT)),
           "transfer.sp": lambda: transfer_bench.bench(variant.load(VARIANT))}


def set_benches(name: str) -> dict:
    if name == MAIN:
        return BENCHES
    if name in gallery.ATTEMPT_SETS:
        return {"mos_drive.sp": lambda: gallery.mos_drive_deck(gallery.ATTEMPT_SETS[name])}
    return {"delay.sp": lambda: delay_cell.bench(attempt_variant(name)),
            "loop.sp": lambda: loop_bench.bench(attempt_variant(name))}


def write_benches(out: pathlib.Path, name: str = MAIN) -> list[pathlib.Path]:
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for file_name, deck in set_benches(name).items():
        path = out / file_name
        path.write_text(deck())
        written.append(path)
    return written


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.build")
    parser.add_argument("what", choices=("gds", "netlist", "benches", "names"))
    parser.add_argument("--set", default=MAIN, choices=(MAIN, *gallery.ATTEMPT_SETS, *pixel_attempts()),
                        help="the signed-off cells (main), the MOS cells of one drive-row attempt, "
                             "or the pixel's cells of one sizing attempt (variants/attempts)")
    parser.add_argument("--out", default="build")
    parser.add_argument("--cells", nargs="+", default=None,
                        help="draw only these cells of the set (gds only), as a planted fault's build does")
    parser.add_argument("--workers", type=int, default=None,
                        help="processes that draw the GDS (default: one per core this process may use)")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers must be at least 1")
    out = pathlib.Path(args.out)
    if args.cells is not None and args.what != "gds":
        parser.error("--cells goes with gds only")
    if args.set in pixel_attempts():
        try:
            attempt_variant(args.set)
        except variant.VariantError as error:
            parser.error(str(error))
    if args.what == "gds":
        try:
            paths = write_gds(out / "gds", args.set, args.workers, args.cells)
        except ValueError as error:
            parser.error(str(error))
    elif args.what == "netlist":
        paths = write_netlists(out / "spice", args.set)
    elif args.what == "benches":
        paths = write_benches(out / "benches", args.set)
    else:
        for name, _, _ in set_cells(args.set):
            print(name)
        return 0
    print(f"wrote {len(paths)} files in {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
