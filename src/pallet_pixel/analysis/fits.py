"""Square-law fits (Vt and beta at a reverse body bias) of kit devices from one DC sweep."""

import os
import pathlib
import shutil
import subprocess
import tempfile
from dataclasses import dataclass

import numpy as np

from ..primitives import mos

VGS_STEP = 0.002
BIAS_STEP = 0.05
WINDOW = 0.1
OVERDRIVE = (0.05, 0.25)
MIN_POINTS = 20


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    """Square law of one device at its reverse body bias, Id = beta / 2 * (VGS - Vt)^2.

    Vt and the bias of a pfet are magnitudes.
    """

    bias: float
    vt: float
    beta: float


def model_library() -> pathlib.Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FitError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "ngspice" / "sky130.lib.spice"
    if not path.is_file():
        raise FitError(f"{path}: no such model library")
    return path


def column(name: str) -> str:
    """The sweep column of a device's current: its gate source is v + the device name."""
    return f"i(v{name})"


def sweep_deck(title: str, table: dict[str, mos.Mos], tied: set[str], vdd: float, library: pathlib.Path,
             corner: str, temperature: float) -> str:
    """Every device diode-connected, swept over VGS and over the reverse body bias.

    The devices named in `tied` keep their body at the source.
    """
    lines = [
        title,
        f".lib {library} {corner}",
        f".temp {temperature}",
        "vgs gate 0 0",
        "egate_p gate_p 0 gate 0 -1",
        "vbias bias 0 0",
        "ebody_n body_n 0 bias 0 -1",
    ]
    for name, device in table.items():
        pfet = device.polarity == "p"
        gate = "gate_p" if pfet else "gate"
        body = "0" if name in tied else ("bias" if pfet else "body_n")
        lines.append(f"v{name} {gate} d{name} 0")
        lines += device.spice_lines(name.upper(), f"d{name}", f"d{name}", "0", body)
    currents = " ".join(column(name) for name in table)
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc vgs 0 {vdd} {VGS_STEP} vbias 0 {vdd} {BIAS_STEP}",
        f"wrdata sweep.txt v(bias) {currents}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Sweep:
    vgs: np.ndarray
    bias: np.ndarray
    root_current: dict[str, np.ndarray]

    def at(self, name: str, bias: float) -> np.ndarray:
        """sqrt(|Id|) against VGS at one body bias, linear between swept biases."""
        if not 0 <= bias <= self.bias[-1]:
            raise FitError(f"{name}: body bias {bias:.3f} V is outside the swept 0 to {self.bias[-1]:g} V")
        position = bias / (self.bias[1] - self.bias[0])
        lower = min(int(position), len(self.bias) - 2)
        share = position - lower
        table = self.root_current[name]
        return (1 - share) * table[lower] + share * table[lower + 1]


def run_deck(deck: str, names: list[str], vdd: float, runs) -> Sweep:
    """Run a deck of sweep_deck in a fresh folder under `runs` and read its sweep."""
    if shutil.which("ngspice") is None:
        raise FitError("ngspice is not on PATH")
    library = model_library()
    runs = pathlib.Path(runs)
    runs.mkdir(parents=True, exist_ok=True)
    folder = pathlib.Path(tempfile.mkdtemp(prefix="fit-", dir=runs))

    # the kit's own init, so that ngspice reads the models as the kit intends
    shutil.copyfile(library.parent / "spinit", folder / ".spiceinit")
    (folder / "fit.sp").write_text(deck)
    log = folder / "fit.log"
    try:
        with log.open("w") as stream:
            done = subprocess.run(["ngspice", "-b", "fit.sp"], cwd=folder, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=600)
    except subprocess.TimeoutExpired as error:
        raise FitError(f"ngspice took over {error.timeout:.0f} s, see {log}") from error
    if done.returncode != 0:
        raise FitError(f"ngspice ended with status {done.returncode}, see {log}")
    if not (folder / "sweep.txt").is_file():
        raise FitError(f"ngspice wrote no sweep.txt, see {log}")
    return read_sweep(folder / "sweep.txt", vdd, names)


def read_sweep(path: pathlib.Path, vdd: float, names: list[str]) -> Sweep:
    vgs = np.round(np.arange(0, vdd + VGS_STEP / 2, VGS_STEP), 6)
    bias = np.round(np.arange(0, vdd + BIAS_STEP / 2, BIAS_STEP), 6)
    columns = ["v-sweep", "v(bias)"] + [column(name) for name in names]
    try:
        with path.open() as stream:
            found = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"{path}: ngspice output unreadable ({error})") from error
    if found != columns:
        raise FitError(f"{path}: columns {found}, expected {columns}")
    if data.shape != (len(vgs) * len(bias), len(columns)):
        raise FitError(f"{path}: {data.shape[0]} rows of {data.shape[1]}, "
                       f"expected {len(vgs) * len(bias)} of {len(columns)}")
    grid = data.reshape(len(bias), len(vgs), len(columns))
    if not (np.allclose(grid[:, :, 0], vgs[None, :], atol=1e-6)
            and np.allclose(grid[:, :, 1], bias[:, None], atol=1e-6)):
        raise FitError(f"{path}: sweep points are not the VGS and bias grid of the deck")
    root_current = {name: np.sqrt(np.abs(grid[:, :, 2 + index])) for index, name in enumerate(names)}
    return Sweep(vgs, bias, root_current)


def fit_device(sweep: Sweep, name: str, bias: float, low: float, high: float) -> Fit:
    """Straight line through sqrt(Id) against VGS between low and high."""
    inside = (sweep.vgs >= low - 1e-9) & (sweep.vgs <= high + 1e-9)
    if inside.sum() < MIN_POINTS:
        raise FitError(f"{name}: fit window {low:.3f} to {high:.3f} V holds too few swept points")
    slope, intercept = np.polyfit(sweep.vgs[inside], sweep.at(name, bias)[inside], 1)
    if slope <= 0:
        raise FitError(f"{name}: sqrt(Id) does not rise with VGS between {low:.3f} and {high:.3f} V")
    return Fit(bias, float(-intercept / slope), float(2 * slope ** 2))


def around(vgs: float) -> tuple[float, float]:
    return vgs - WINDOW, vgs + WINDOW


def above(vt: float) -> tuple[float, float]:
    return vt + OVERDRIVE[0], vt + OVERDRIVE[1]


def first_threshold(sweep: Sweep, name: str) -> float:
    """Vt where the steepest tangent to sqrt(Id) at zero body bias meets the VGS axis."""
    root = sweep.at(name, 0.0)
    slope = np.gradient(root, sweep.vgs)
    steepest = int(np.argmax(slope))
    return float(sweep.vgs[steepest] - root[steepest] / slope[steepest])
