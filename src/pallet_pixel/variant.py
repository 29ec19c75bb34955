"""Pixel variants: variants/NAME.yaml read into frozen dataclasses.

Every key is required, no other key is accepted, and each value is held to
its range; an error names the key by its path (schmitt.m3.w).
"""

import copy
import dataclasses
import pathlib
from dataclasses import dataclass

import yaml

from .rules import CONTACT, nm, rule

KITS = ("sky130",)


class VariantError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    w: float
    l: float
    nf: int

    RANGES = {"w": (0.42, 10.0), "l": (0.15, 20.0), "nf": (1, 64)}
    # The wells are tied beyond the ends of the fingers, so a wider device takes
    # more fingers.
    REASONS = {"w": "a wider finger puts diffusion over 15 um from a tap, LU.2 and LU.3"}
    ON_GRID = ("w", "l")


@dataclass(frozen=True)
class Schmitt:
    m1: Device
    m2: Device
    m3: Device
    m4: Device
    m5: Device
    m6: Device


@dataclass(frozen=True)
class ChargePath:
    """Mx (gate OUTI) and Mr (gate STO), nfet_01v8_lvt in series from VDD to VPD."""

    mx: Device
    mr: Device


@dataclass(frozen=True)
class DelayCell:
    """Inverter 1 (m7, m8), inverter 2 split into the OUT driver (m9, m10) and the
    OUTI copy (m11, m12), nfets first in each pair, and the MOS load on inverter
    1's output (mc1 nfet plate on VSS, mc2 pfet plate on VDD).

    Only inverter 1's output carries a load. OUT already carries the electrode,
    and OUTI must turn Mx on quickly, because its delay adds to the dead time."""

    m7: Device
    m8: Device
    m9: Device
    m10: Device
    m11: Device
    m12: Device
    mc1: Device
    mc2: Device


# A finger's head holds a contact with its diffusion enclosure on both sides.
FINGER_MIN = CONTACT + 2 * rule("licon.5a")


@dataclass(frozen=True)
class Photodiode:
    fingers: int
    finger_width: float
    finger_length: float
    pitch: float

    # The upper limits are ours, not the kit's. LU.2 sets none, because Magic
    # leaves n+ under the diode marker out of it, and the n+ heads lie within
    # 13 um of the ring's top row of contacts at every ring size.
    RANGES = {"fingers": (1, 32),
              "finger_width": (FINGER_MIN / 1000, 1.0),
              "finger_length": (0.5, 20.0),
              "pitch": ((FINGER_MIN + rule("difftap.3")) / 1000, 5.0)}
    REASONS = {"finger_width": ("a contact in the head, licon.1 and licon.5a", None),
               "pitch": ("the narrowest finger and difftap.3", None)}
    ON_GRID = ("finger_width", "finger_length", "pitch")


@dataclass(frozen=True)
class GuardRing:
    width: float
    spacing: float

    # a contact row with its tap enclosure on both sides, and tap spacing
    RANGES = {"width": ((CONTACT + 2 * rule("licon.7")) / 1000, 5.0),
              "spacing": (rule("difftap.3") / 1000, 10.0)}
    ON_GRID = ("width", "spacing")


@dataclass(frozen=True)
class Mim:
    """The integration capacitor: rows x columns of active units inside a ring of dummies."""

    w: float
    l: float
    rows: int
    columns: int
    stacked: bool

    RANGES = {"w": (4.0, 21.48), "l": (4.0, 15.585), "rows": (1, 8), "columns": (1, 12)}
    REASONS = {
        "w": "from 4 um, the smallest unit of the extraction budget, to the widest unit that fits "
             "the 70 um core width with its ring",
        "l": "from 4 um, the smallest unit of the extraction budget, to the longest unit that fits "
             "the 50 um core height with its ring",
        "rows": "4 um units fill the 70 x 50 um core with at most 12 columns (11 stacked) and 8 rows; "
                "with the ring that is at most 260 devices to extract, the budget",
        "columns": "4 um units fill the 70 x 50 um core with at most 12 columns (11 stacked) and 8 rows; "
                   "with the ring that is at most 260 devices to extract, the budget",
    }
    ON_GRID = ("w", "l")


@dataclass(frozen=True)
class Variant:
    name: str
    kit: str
    vdd: float
    schmitt: Schmitt
    photodiode: Photodiode
    guard_ring: GuardRing
    mim: Mim
    charge_path: ChargePath
    delay_cell: DelayCell

    RANGES = {"vdd": (1.6, 2.0)}


# the feedback devices keep width for the planted shrink fault
FEEDBACK_MIN_W = 1.0


def _build(kind, data, path: str):
    if not isinstance(data, dict):
        raise VariantError(f"{path or 'variant'}: expected a mapping, got {type(data).__name__}")
    fields = {field.name: field for field in dataclasses.fields(kind)}
    for key in data:
        if key not in fields:
            raise VariantError(f"{_join(path, key)}: unknown key")
    values = {}
    for name, field in fields.items():
        key = _join(path, name)
        if name not in data:
            raise VariantError(f"{key}: missing")
        value = data[name]
        if dataclasses.is_dataclass(field.type):
            values[name] = _build(field.type, value, key)
            continue
        values[name] = _scalar(field.type, value, key, getattr(kind, "RANGES", {}).get(name),
                               getattr(kind, "REASONS", {}).get(name))
        if name in getattr(kind, "ON_GRID", ()):
            try:
                nm(values[name])
            except ValueError as error:
                raise VariantError(f"{key}: {error}") from None
    return kind(**values)


def _scalar(kind, value, key: str, bounds, reason: str | tuple | None = None):
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise VariantError(f"{key}: expected a number, got {value!r}")
        value = float(value)
    elif kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise VariantError(f"{key}: expected a whole number, got {value!r}")
    elif kind is str:
        if not isinstance(value, str):
            raise VariantError(f"{key}: expected text, got {value!r}")
    elif kind is bool:
        if not isinstance(value, bool):
            raise VariantError(f"{key}: expected true or false, got {value!r}")
    if bounds is not None and not bounds[0] <= value <= bounds[1]:
        if isinstance(reason, tuple):
            reason = reason[0] if value < bounds[0] else reason[1]
        because = f" ({reason})" if reason else ""
        raise VariantError(f"{key}: {value} is outside {bounds[0]} to {bounds[1]}{because}")
    return value


def _join(path: str, key: str) -> str:
    return f"{path}.{key}" if path else key


def parse(data) -> Variant:
    variant = _build(Variant, data, "")
    if variant.kit not in KITS:
        raise VariantError(f"kit: {variant.kit!r} is not a kit of this library ({', '.join(KITS)})")
    for name in ("m3", "m6"):
        device = getattr(variant.schmitt, name)
        if device.w < FEEDBACK_MIN_W:
            raise VariantError(f"schmitt.{name}.w: {device.w} is below {FEEDBACK_MIN_W} um for a feedback device")
    photodiode = variant.photodiode
    if nm(photodiode.pitch) < nm(photodiode.finger_width) + rule("difftap.3"):
        raise VariantError(f"photodiode.pitch: {photodiode.pitch} is below finger_width {photodiode.finger_width} "
                           f"+ {rule('difftap.3') / 1000} um (difftap.3)")
    return variant


def read_yaml(path):
    """The data of a YAML file; a missing or garbled file raises VariantError naming it."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise VariantError(f"{path}: {error.strerror}") from error
    try:
        return yaml.safe_load(text)
    except yaml.YAMLError as error:
        raise VariantError(f"{path}: not YAML ({error})") from error


def load(path) -> Variant:
    return parse(read_yaml(path))


# Fixed size cases: keys of a base variant changed, drawn and signed off as a
# cell of their own, or refused by the loader with a reason.

CASE_SOURCES = ("draw", "low", "high", "past", "combined")

# sections drawn as a cell of their own; every other key is drawn by the Schmitt trigger
DRAWN_SECTIONS = ("photodiode", "mim", "charge_path",
                  "delay_cell")


@dataclass(frozen=True)
class Case:
    changes: tuple[tuple[str, float | int | bool], ...]
    source: str
    refused: str | None = None

    @property
    def generator(self) -> str:
        """The cell that the case draws: the section of its keys, or the Schmitt trigger."""
        sections = {key.split(".")[0] for key, _ in self.changes}
        drawn = sections & set(DRAWN_SECTIONS)
        if not drawn:
            return "schmitt"
        if len(sections) > 1:
            raise VariantError(f"{', '.join(key for key, _ in self.changes)}: a case changes the keys "
                               "of one drawn section only")
        return drawn.pop()

    @property
    def cell(self) -> str:
        prefix = self.generator + "."
        parts = [f"{key.removeprefix(prefix).replace('.', '_')}_{_word(value)}" for key, value in self.changes]
        return f"{self.generator}_" + "_".join(parts).replace(".", "p").replace("-", "m")

    @property
    def keys(self) -> str:
        """The changed keys with their values, as a reader would write them."""
        return ", ".join(f"{key} {_word(value)}" for key, value in self.changes)

    def data(self, base: dict) -> dict:
        """A copy of the base variant's data with this case's keys set."""
        data = copy.deepcopy(base)
        for key, value in self.changes:
            *parents, name = key.split(".")
            node = data
            for parent in parents:
                node = node.get(parent) if isinstance(node, dict) else None
            if not isinstance(node, dict) or name not in node:
                raise VariantError(f"{key}: not a key of the base variant")
            node[name] = value
        data["name"] = self.cell
        return data


def _word(value) -> str:
    """A case value as it appears in a cell name: true, false or the number."""
    if isinstance(value, bool):
        return str(value).lower()
    return f"{value:g}"


def load_cases(path) -> list[Case]:
    """The case list: a YAML sequence of {set: {KEY: VALUE, ...}, source[, refused]}."""
    path = pathlib.Path(path)
    entries = read_yaml(path)
    if not isinstance(entries, list) or not entries:
        raise VariantError(f"{path}: expected a list of cases")
    cases = []
    for number, entry in enumerate(entries, 1):
        where = f"{path} case {number}"
        if not isinstance(entry, dict):
            raise VariantError(f"{where}: expected a mapping, got {entry!r}")
        unknown = set(entry) - {"set", "source", "refused"}
        missing = {"set", "source"} - set(entry)
        if unknown or missing:
            raise VariantError(f"{where}: unknown {sorted(unknown)}, missing {sorted(missing)}")
        if entry["source"] not in CASE_SOURCES:
            raise VariantError(f"{where}: source {entry['source']!r} is not one of {', '.join(CASE_SOURCES)}")
        changes = entry["set"]
        if not isinstance(changes, dict) or not changes:
            raise VariantError(f"{where}: set must map one or more keys to values")
        for key, value in changes.items():
            if not isinstance(value, (bool, int, float)):
                raise VariantError(f"{where}: {key} = {value!r} is not a number or true or false")
        refused = entry.get("refused")
        if refused is not None and not isinstance(refused, str):
            raise VariantError(f"{where}: refused must be the text of the loader's reason")
        case = Case(tuple(changes.items()), entry["source"], refused)
        try:
            case.generator
        except VariantError as error:
            raise VariantError(f"{where}: {error}") from None
        cases.append(case)
    cells = [case.cell for case in cases]
    repeated = sorted({cell for cell in cells if cells.count(cell) > 1})
    if repeated:
        raise VariantError(f"{path}: cases repeated: {', '.join(repeated)}")
    return cases


def case_variant(case: Case, base: dict) -> Variant:
    return parse(case.data(base))
