"""Extracted capacitance of the gallery's MiM arrays against the hand value: python -m pallet_pixel.checks.mim_check --values CSV."""

import argparse
import sys

from .. import gallery
from ..analysis import values
from ..variant import Mim

CORNER = "tt"
TEMPERATURE = 27
WHERE = f"{CORNER} temp={TEMPERATURE}"
NETLIST = "layout"

# kit figures of sky130_fd_pr__cap_mim_m3_1 and _m3_2 (camimc, cpmimc)
AREA_FF_PER_UM2 = 2.0
PERIMETER_FF_PER_UM = 0.19

# The extraction adds 4 to 6% of plate-edge wiring to the devices (met4 over
# met3 and under met5 past the capm), so we allow 10%, which still fails a
# stack that lost one plate layer (-50%) or a doubled array (+100%).
TOLERANCE = 0.10

# the spec row of signoff/primitives.toml that holds each gallery array's C
ROWS = {
    "mim_c_small": gallery.GALLERY_MIM[0],
    "mim_c_stacked_row": gallery.GALLERY_MIM[1],
    "mim_c_pixel_array": gallery.GALLERY_MIM[2],
}


class MimCheckError(Exception):
    pass


def hand_pf(array: Mim) -> float:
    """Area and perimeter capacitance of the active units, each plate layer with its own W and L."""
    plate = AREA_FF_PER_UM2 * array.w * array.l + PERIMETER_FF_PER_UM * 2 * (array.w + array.l)
    layers = 2 if array.stacked else 1
    return array.rows * array.columns * layers * plate / 1000


def read_values(path, rows=tuple(ROWS)) -> dict[str, float]:
    """The pF figure of each row at tt, 27 C from the extracted netlist, from a signoff values.csv."""
    try:
        return values.read(path, {row: "pF" for row in rows}, WHERE, NETLIST)
    except values.ValuesError as error:
        raise MimCheckError(str(error)) from None


def compare(figures: dict[str, float], rows: dict[str, Mim] = ROWS) -> tuple[list[str], list[str]]:
    """A table line for each array, and a message for each that is off by more than the tolerance."""
    lines = [f"MiM arrays at {CORNER}, {TEMPERATURE} C, extracted against hand",
             "", f"{'row':<20} {'cell':<30} {'hand pF':>8} {'bench pF':>9} {'error %':>8}"]
    misses = []
    for row, array in rows.items():
        hand = hand_pf(array)
        error = figures[row] / hand - 1
        lines.append(f"{row:<20} {gallery.mim_name(array):<30} {hand:8.4f} {figures[row]:9.4f} {100 * error:+8.2f}")
        if abs(error) > TOLERANCE:
            misses.append(f"{row} is {100 * error:+.1f}% off the hand value {hand:.4f} pF")
    lines += ["", f"tolerance {100 * TOLERANCE:.0f}%"]
    return lines, misses


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.checks.mim_check")
    parser.add_argument("--values", required=True, help="values.csv of the primitives signoff run")
    args = parser.parse_args(argv)

    try:
        lines, misses = compare(read_values(args.values))
    except MimCheckError as error:
        print(f"mim check ERROR: {error}")
        return 2

    print("\n".join(lines))
    print()
    if misses:
        print("mim check FAIL: " + "; ".join(misses))
        return 1
    print("mim check PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
