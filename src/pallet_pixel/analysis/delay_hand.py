"""Hand calculation of the delay cell's edges against the extracted delay bench."""

import argparse
import math
import sys
from dataclasses import dataclass

from ..cells import delay_cell
from ..variant import Variant, VariantError, load
from . import fits, values
from .fits import Fit, FitError as HandError
from .hand import CORNER, TEMPERATURE

WHERE = f"{CORNER} temp={TEMPERATURE}"
NETLIST = "layout"
ROWS = {"td_r": "delay_td_rise", "td_f": "delay_td_fall", "t_wait": "delay_t_wait", "td_outi_f": "delay_outi_fall"}
LABELS = {"td_r": "Td_r", "td_f": "Td_f", "t_wait": "T_wait", "td_outi_f": "OUTI fall"}

NAMES = ("m7", "m8", "m9", "m10", "m11", "m12", "mc1", "mc2")

# The hand figures came within 8% of the extracted bench at tt, 27 C. 20%
# leaves room for the depletion share below, which is a round guess, and
# still fails a factor of 2 either way. Td_r is about 2.5 times Td_f, and
# T_wait the OUTI fall, so a swap of either pair fails as well.
TOLERANCE = 0.20

# gate oxide capacitance from the kit models' toxe (4.148 nm nfet, 4.23 nm pfet), F/um2
EPSILON_OX = 3.9 * 8.854e-12
COX = {"n": EPSILON_OX / 4.148e-9 * 1e-12, "p": EPSILON_OX / 4.23e-9 * 1e-12}

# switching point iteration
SETTLED = 1e-5
MAX_ROUNDS = 40


@dataclass(frozen=True)
class Delays:
    """The four bench figures, in ns."""

    td_r: float
    td_f: float
    t_wait: float
    td_outi_f: float


# device fits

def fit_deck(variant: Variant, library) -> str:
    table = delay_cell.devices(variant)
    return fits.sweep_deck("delay hand fit: the delay cell's kit devices, diode-connected",
                           {name: table[name] for name in NAMES}, set(NAMES), variant.vdd, library,
                           CORNER, TEMPERATURE)


def run_sweep(variant: Variant, runs) -> fits.Sweep:
    return fits.run_deck(fit_deck(variant, fits.model_library()), list(NAMES), variant.vdd, runs)


def switching_point(sweep: fits.Sweep, nfet: str, pfet: str, vdd: float) -> tuple[float, Fit, Fit]:
    """Input voltage at which both devices of an inverter saturate at one current, with their fits there."""
    trip = vdd / 2
    for _ in range(MAX_ROUNDS):
        n = fits.fit_device(sweep, nfet, 0.0, *fits.around(trip))
        p = fits.fit_device(sweep, pfet, 0.0, *fits.around(vdd - trip))
        r = math.sqrt(p.beta / n.beta)
        settled = (n.vt + r * (vdd - p.vt)) / (1 + r)
        if abs(settled - trip) < SETTLED:
            return settled, n, p
        trip = settled
    raise HandError(f"switching point of {nfet}, {pfet} did not settle in {MAX_ROUNDS} rounds ({trip:.4f} V)")


@dataclass(frozen=True)
class Model:
    """What the hand delays need from the fits."""

    vdd: float
    drive_n: Fit           # m7, over the upper half of its gate swing
    drive_p: Fit           # m8
    out_trip: float        # switching point of the OUT copy (m9, m10)
    outi_trip: float       # and of the OUTI copy (m11, m12)
    out_n: Fit
    out_p: Fit
    outi_n: Fit
    outi_p: Fit
    load_vt_n: float       # mc1 channel forms above this MID
    load_vt_p: float       # mc2 channel forms below VDD minus this


def model(sweep: fits.Sweep, vdd: float) -> Model:
    upper = (vdd / 2, vdd)
    out_trip, out_n, out_p = switching_point(sweep, "m9", "m10", vdd)
    outi_trip, outi_n, outi_p = switching_point(sweep, "m11", "m12", vdd)
    return Model(vdd, fits.fit_device(sweep, "m7", 0.0, *upper), fits.fit_device(sweep, "m8", 0.0, *upper),
                 out_trip, outi_trip, out_n, out_p, outi_n, outi_p,
                 fits.first_threshold(sweep, "mc1"), fits.first_threshold(sweep, "mc2"))


# delays

def gate_capacitance(device) -> float:
    return COX[device.polarity] * device.w * device.l * device.nf


# A load plate whose channel is off still holds its depletion charge; we take
# it as this share of the oxide capacitance.
DEPLETED = 0.5


def mid_charge(variant: Variant, m: Model, start: float, end: float) -> float:
    """Charge that moves MID from start to end: the next gates and the two load plates.

    A plate counts its whole oxide capacitance where its channel is on and the
    depleted share elsewhere.
    """
    table = delay_cell.devices(variant)
    low, high = min(start, end), max(start, end)
    gates = sum(gate_capacitance(table[name]) for name in ("m9", "m10", "m11", "m12"))
    charge = gates * (high - low)
    for name, on in (("mc1", max(0.0, high - max(low, m.load_vt_n))),
                     ("mc2", max(0.0, min(high, m.vdd - m.load_vt_p) - low))):
        charge += gate_capacitance(table[name]) * (on + DEPLETED * (high - low - on))
    return charge


def ramp_time(charge: float, fit: Fit, vdd: float, ramp: float) -> float:
    """Time from the start of a linear gate ramp (0 to vdd in ramp) until the device has moved charge.

    Saturation current beta / 2 * (VGS - Vt)^2 while the gate ramps, then at
    full drive.
    """
    slope = vdd / ramp
    k = fit.beta / 2
    t_on = fit.vt / slope
    during = k * slope ** 2 * (ramp - t_on) ** 3 / 3
    if charge <= during:
        return t_on + (3 * charge / (k * slope ** 2)) ** (1 / 3)
    return ramp + (charge - during) / (k * (vdd - fit.vt) ** 2)


def saturation(fit: Fit, vdd: float) -> float:
    return fit.beta / 2 * (vdd - fit.vt) ** 2


def delays(variant: Variant, m: Model) -> Delays:
    """The four bench figures from the square-law model, each edge in two stages.

    Inverter 1 moves MID from its rail to the switching point of the copy of
    inverter 2 that the edge ends on, while IN still ramps as the bench drives
    it. That copy then moves its own node by VDD/2 from a step. Every source
    of the cell is on a rail, so the fits are taken at zero body bias.
    """
    rise = delay_cell.RISE_STEPS * delay_cell.STEP_NS * 1e-9
    fall = delay_cell.FALL_STEPS * delay_cell.STEP_NS * 1e-9
    vdd = m.vdd
    size = variant.charge_path.mx
    mx_gate = COX["n"] * size.w * size.l * size.nf

    def first(trip: float, rising_in: bool) -> float:
        # inverter 1, from IN at VDD/2 until MID reaches the trip point
        if rising_in:
            return ramp_time(mid_charge(variant, m, vdd, trip), m.drive_n, vdd, rise) - rise / 2
        return ramp_time(mid_charge(variant, m, 0.0, trip), m.drive_p, vdd, fall) - fall / 2

    # OUT's own node is left out: the electrode hangs behind 10 kOhm, and the
    # drivers' milliamps move the junctions in well under a nanosecond
    outi_up = mx_gate * vdd / 2 / saturation(m.outi_p, vdd)
    outi_down = mx_gate * vdd / 2 / saturation(m.outi_n, vdd)
    return Delays(td_r=1e9 * first(m.out_trip, True),
                  td_f=1e9 * first(m.out_trip, False),
                  t_wait=1e9 * (first(m.outi_trip, True) + outi_up),
                  td_outi_f=1e9 * (first(m.outi_trip, False) + outi_down))


def textbook(variant: Variant, m: Model) -> Delays:
    """t = C * VDD/2 / I from a step, with C over the whole swing and I at full drive, for comparison."""
    vdd = m.vdd
    swing = mid_charge(variant, m, 0.0, vdd) / vdd
    down = swing * vdd / 2 / saturation(m.drive_n, vdd)
    up = swing * vdd / 2 / saturation(m.drive_p, vdd)
    return Delays(1e9 * down, 1e9 * up, 1e9 * down, 1e9 * up)


def compare(ours: Delays, bench: Delays, tolerance: float = TOLERANCE) -> list[str]:
    """Each figure off the bench by more than the tolerance, relative to the bench; empty when all agree."""
    misses = []
    for name, label in LABELS.items():
        mine = getattr(ours, name)
        theirs = getattr(bench, name)
        if not theirs > 0:
            misses.append(f"{label} bench {theirs:.1f} ns is not a positive delay")
            continue
        error = mine / theirs - 1
        if not abs(error) <= tolerance:
            misses.append(f"{label} hand {mine:.1f} ns is {100 * error:+.1f}% from bench {theirs:.1f} ns")
    return misses


# bench figures

def read_bench(path) -> Delays:
    """The four delays of the extracted delay bench at tt, 27 C from a signoff values.csv."""
    try:
        figures = values.read(path, {row: "ns" for row in ROWS.values()}, WHERE, NETLIST)
    except values.ValuesError as error:
        raise HandError(str(error)) from None
    return Delays(**{name: figures[row] for name, row in ROWS.items()})


# report

def report(variant: Variant, m: Model, bench: Delays) -> tuple[list[str], list[str]]:
    ours = delays(variant, m)
    plain = textbook(variant, m)
    lines = [f"Delay cell at {CORNER}, {TEMPERATURE} C, VDD {m.vdd:g} V",
             "", "device  kind               Vt V   beta uA/V^2"]
    table = delay_cell.devices(variant)
    for name, fit in (("m7", m.drive_n), ("m8", m.drive_p), ("m9", m.out_n), ("m10", m.out_p),
                      ("m11", m.outi_n), ("m12", m.outi_p)):
        device = table[name]
        kind = f"{device.device[:4]} {device.w:g}/{device.l:g} x{device.nf}"
        lines.append(f"{name.upper():<7} {kind:<17} {fit.vt:6.3f} {1e6 * fit.beta:11.2f}")
    lines += [f"MC1, MC2 thresholds {m.load_vt_n:.3f} V and {m.load_vt_p:.3f} V",
              f"switching points: OUT copy {m.out_trip:.3f} V, OUTI copy {m.outi_trip:.3f} V",
              "", "figure     hand ns  bench ns  hand/bench - 1  step form ns"]
    for name, label in LABELS.items():
        mine = getattr(ours, name)
        theirs = getattr(bench, name)
        error = f"{100 * (mine / theirs - 1):+13.1f}%" if theirs else "             -"
        lines.append(f"{label:<10} {mine:7.1f}  {theirs:8.1f}  {error}  {getattr(plain, name):12.1f}")
    lines += ["", f"tolerance {100 * TOLERANCE:.0f}% of the bench figure"]
    return lines, compare(ours, bench)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pallet_pixel.analysis.delay_hand")
    parser.add_argument("--variant", required=True)
    parser.add_argument("--values", required=True, help="values.csv of the pfm_pixel signoff run")
    parser.add_argument("--runs", default="build/hand", help="folder for one fresh ngspice run folder per run")
    args = parser.parse_args(argv)

    try:
        variant = load(args.variant)
        bench = read_bench(args.values)
        fitted = model(run_sweep(variant, args.runs), variant.vdd)
        lines, misses = report(variant, fitted, bench)
    except (HandError, VariantError) as error:
        print(f"delay hand check ERROR: {error}")
        return 2

    print("\n".join(lines))
    print()
    if misses:
        print("delay hand check FAIL: " + "; ".join(misses))
        return 1
    print("delay hand check PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
