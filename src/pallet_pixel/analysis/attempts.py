"""Each cell's worst drive error in one drive-row attempt's run: python -m pallet_pixel.analysis.attempts --set SET."""

import argparse
import pathlib
import sys

from .. import build, gallery
from .results import DRIVE_FIGURES, ResultsError, corner_runs, read_prints, read_report

BENCH = "mos_drive"


def run_folder(build_dir: pathlib.Path, name: str) -> pathlib.Path:
    return build_dir / "signoff" / f"primitives-{name}"


def worst_errors(bench: pathlib.Path, devices) -> dict[str, tuple[float, str]]:
    """The error of largest magnitude of each device over the ten corner-temperatures, with where it was."""
    names = [f"err_{device.name}" for device in devices]
    worst: dict[str, tuple[float, str]] = {}
    for corner, temperature, log in corner_runs(bench):
        for name, value in read_prints(log, names).items():
            if name not in worst or abs(value) > abs(worst[name][0]):
                worst[name] = (value, f"{corner} {temperature} C")
    return {device.name: worst[f"err_{device.name}"] for device in devices}


def deck_digest(report: dict, name: str) -> str:
    deck = f"build/attempts/{name}/benches/{BENCH}.sp"
    digest = report.get("inputs", {}).get(deck)
    if not digest:
        raise ResultsError(f"the run's inputs have no sha256 for {deck}")
    return f"{deck} {digest[:12]}"


def table(build_dir: pathlib.Path, name: str) -> list[str]:
    devices = gallery.ATTEMPT_SETS[name]
    run = run_folder(build_dir, name)
    report = read_report(run)
    worst = worst_errors(run / "spec" / BENCH, devices)

    lines = [f"Run: make attempt-{name.replace('_', '-')} (signoff {report.get('version', '?')}, "
             f"verdict {report.get('verdict', '?')}, deck sha256 {deck_digest(report, name)})", "",
             "| cell | worst error (%) | at |", "|---|---|---|"]
    for device in devices:
        value, where = worst[device.name]
        lines.append(f"| {device.name} | {value:.2f} | {where} |")

    lines += ["", "| row | worst error (%) | at | cell |", "|---|---|---|---|"]
    for kind, row in DRIVE_FIGURES.items():
        cells = [device.name for device in devices if device.device == kind]
        if not cells:
            continue
        cell = max(cells, key=lambda cell: abs(worst[cell][0]))
        value, where = worst[cell]
        lines.append(f"| {row} | {abs(value):.2f} | {where} | {cell} |")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.analysis.attempts")
    parser.add_argument("--set", required=True, choices=tuple(gallery.ATTEMPT_SETS))
    parser.add_argument("--build", default=str(build.ROOT / "build"))
    args = parser.parse_args(argv)
    try:
        lines = table(pathlib.Path(args.build), args.set)
    except ResultsError as error:
        print(f"attempts: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
