"""The primitive gallery that signoff/primitives.toml signs off, and the layouts of the drive-row attempts."""

from dataclasses import dataclass

import klayout.db as db

from . import route
from .primitives import mim
from .primitives import mos as mos_module
from .geometry import Drawing, Pin
from .rules import contact_row, rule
from .primitives.guard_ring import GuardRing
from .primitives.mos import Mos
from .variant import Mim, Photodiode

BASE_MOS = (
    Mos("nfet_01v8", 0.42, 0.15, sd_contacts=4),
    Mos("nfet_01v8", 1.0, 0.15, nf=2, sd_contacts=2),
    Mos("nfet_01v8", 2.0, 0.5, nf=4, dummies=1, sd_contacts=3),
    Mos("nfet_01v8", 1.0, 4.0),
    Mos("nfet_01v8", 2.0, 0.15, nf=8, gate_contact="both", sd_contacts=3),
    Mos("nfet_01v8_lvt", 0.42, 0.15, sd_contacts=4),
    Mos("nfet_01v8_lvt", 2.0, 0.5, nf=2, gate_contact="top", sd_contacts=3),
    Mos("nfet_01v8_lvt", 1.0, 4.0, dummies=1),
    Mos("pfet_01v8", 0.42, 0.15, sd_contacts=4),
    Mos("pfet_01v8", 1.0, 0.15, nf=2, sd_contacts=3),
    Mos("pfet_01v8", 2.0, 0.5, nf=4, dummies=1, sd_contacts=4),
    Mos("pfet_01v8", 1.0, 4.0),
    Mos("pfet_01v8", 2.0, 0.15, nf=8, gate_contact="both", sd_contacts=3),
)

# the sizes of the Schmitt trigger of variants/base.yaml
SCHMITT_MOS = (
    Mos("nfet_01v8_lvt", 8.0, 0.5),
    Mos("nfet_01v8", 7.2, 1.5),
    Mos("pfet_01v8", 0.42, 2.0),
    Mos("pfet_01v8", 6.0, 0.5),
    Mos("pfet_01v8", 3.0, 0.5),
)

GALLERY_MOS = BASE_MOS + SCHMITT_MOS

# Drive-row attempts. These sets are built and signed off only by their own make
# targets (attempt-drive-first, attempt-drive-sweep), never by make or make test.
NFET_LVT = tuple(device for device in BASE_MOS if device.device == "nfet_01v8_lvt")

# the first gallery (commits 64369c9 and d47432d), four to eight contact columns on the short cells
DRIVE_FIRST = (
    Mos("nfet_01v8", 0.42, 0.15, sd_contacts=4),
    Mos("nfet_01v8", 1.0, 0.15, nf=2, sd_contacts=4),
    Mos("nfet_01v8", 2.0, 0.5, nf=4, dummies=1, sd_contacts=3),
    Mos("nfet_01v8", 1.0, 4.0),
    Mos("nfet_01v8", 2.0, 0.15, nf=8, gate_contact="both", sd_contacts=6),
    *NFET_LVT,
    Mos("pfet_01v8", 0.42, 0.15, sd_contacts=6),
    Mos("pfet_01v8", 1.0, 0.15, nf=2, sd_contacts=6),
    Mos("pfet_01v8", 2.0, 0.5, nf=4, dummies=1, sd_contacts=4),
    Mos("pfet_01v8", 1.0, 4.0),
    Mos("pfet_01v8", 2.0, 0.15, nf=8, gate_contact="both", sd_contacts=8),
)

# One to four contact columns on each short size, one to six on the W = 2 um nfets.
# The gallery's nfet_01v8_lvt cells come along unchanged, so the nfet_lvt_drive
# row is measured too.
SWEPT_COLUMNS = (
    *(Mos("nfet_01v8", 0.42, 0.15, sd_contacts=count) for count in range(1, 5)),
    *(Mos("nfet_01v8", 1.0, 0.15, nf=2, sd_contacts=count) for count in range(1, 5)),
    *(Mos("nfet_01v8", 2.0, 0.15, sd_contacts=count) for count in range(1, 7)),
    *(Mos("nfet_01v8", 2.0, 0.15, nf=8, gate_contact="both", sd_contacts=count) for count in range(1, 7)),
    *(Mos("pfet_01v8", 0.42, 0.15, sd_contacts=count) for count in range(1, 5)),
    *(Mos("pfet_01v8", 1.0, 0.15, nf=2, sd_contacts=count) for count in range(1, 5)),
    *(Mos("pfet_01v8", 2.0, 0.15, nf=8, gate_contact="both", sd_contacts=count) for count in range(1, 5)),
)
DRIVE_SWEEP = SWEPT_COLUMNS + NFET_LVT

ATTEMPT_SETS = {"drive_first": DRIVE_FIRST, "drive_sweep": DRIVE_SWEEP}

# photodiodes beside the base variant's: the densest fingers in the tightest
# ring, a 16 um window, and one wide finger in the widest ring
GALLERY_PHOTODIODES = (
    (Photodiode(fingers=8, finger_width=0.25, finger_length=4.0, pitch=0.52), GuardRing(0.41, 0.27)),
    (Photodiode(fingers=12, finger_width=0.5, finger_length=16.0, pitch=1.4), GuardRing(0.41, 0.5)),
    (Photodiode(fingers=1, finger_width=1.0, finger_length=2.0, pitch=1.27), GuardRing(5.0, 10.0)),
)

GALLERY_MIM = (
    Mim(5.0, 4.0, rows=2, columns=2, stacked=False),
    Mim(6.0, 4.5, rows=1, columns=3, stacked=True),
    # the array of variants/base.yaml
    Mim(4.2, 4.2, rows=7, columns=10, stacked=True),
)

# the MiM arrays' bench: one AC point, C = Im(I) / (2 pi f)
MIM_FREQUENCY = 100e3

PORTS = ("D", "G", "S", "B")


def mos_cell(layout: db.Layout, device: Mos) -> db.Cell:
    """A gallery cell: the device with its four ports labelled on met1."""
    core, pins = mos_module.draw(layout, device)
    top = layout.create_cell(device.name)
    drawing = Drawing(layout, top)
    drawing.place(core, db.Trans())
    for net in ports(device):
        drawing.label(pins[net])
    return top


def ports(device: Mos) -> tuple[str, ...]:
    """The pins that a drawn device has: B only with a body tap."""
    return PORTS if device.body_tap else PORTS[:3]


def mos_netlist(device: Mos) -> str:
    lines = [f".subckt {device.name} {' '.join(ports(device))}"]
    lines += device.spice_lines("M", "D", "G", "S", "B")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


FIGURES = {"nfet_01v8": "nfet_err_pct", "nfet_01v8_lvt": "nfet_lvt_err_pct", "pfet_01v8": "pfet_err_pct"}


def mos_drive_deck(devices: tuple[Mos, ...] = GALLERY_MOS) -> str:
    """The mos_drive bench: each drawn cell against the kit device of the same W, L and fingers.

    The kit side is one kit device per finger, as the extraction reports the
    drawn cell, so the comparison sees the layout (contacts, wiring, widths)
    and not the model's own multi-finger correction. A device type with no
    cell in the set prints no figure, so its row fails instead of reading 0.
    """
    lines = [
        "mos_drive: drawn gallery devices against kit devices at |VGS| = |VDS| = VDD",
        "vdd vdd 0 {vdd}",
    ]
    tags = {device: [] for device in FIGURES}
    for index, device in enumerate(devices):
        tag = f"c{index}"
        if device.polarity == "n":
            drain, gate, source, body = f"d{tag}", "vdd", "0", "0"
        else:
            drain, gate, source, body = f"d{tag}", "0", "vdd", "vdd"
        kit_drain = f"k{tag}"
        rail = "0" if device.polarity == "p" else "vdd"
        lines.append(f"vm{tag} {rail} {drain} 0")
        lines.append(f"vk{tag} {rail} {kit_drain} 0")
        lines.append(f"x{tag} {drain} {gate} {source} {body} {device.name}")
        for finger in range(device.nf):
            lines.append(
                f"xk{tag}_{finger} {kit_drain} {gate} {source} {body} sky130_fd_pr__{device.device} "
                f"w={device.w:g} l={device.l:g}"
            )
        tags[device.device].append(tag)
    lines += [".control", "set num_threads=1", "op"]
    for index, device in enumerate(devices):
        lines.append(f"let err_{device.name} = 100 * (i(vmc{index}) / i(vkc{index}) - 1)")
        lines.append(f"print err_{device.name}")
    for device, figure in FIGURES.items():
        if not tags[device]:
            continue
        lines.append(f"let {figure} = 0")
        for tag in tags[device]:
            lines.append(f"let {figure} = max({figure}, 100 * abs(1 - i(vm{tag}) / i(vk{tag})))")
        lines.append(f"print {figure}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def mim_name(array: Mim) -> str:
    name = f"mim_w{array.w:g}_l{array.l:g}_r{array.rows}_c{array.columns}".replace(".", "p")
    return name + ("_stacked" if array.stacked else "")


def mim_cell(layout: db.Layout, array: Mim) -> db.Cell:
    return mim.array(layout, array, mim_name(array))


def mim_netlist(array: Mim) -> str:
    return mim.netlist_of(array, mim_name(array))


def mim_figure(array: Mim) -> str:
    return f"c_{mim_name(array)}_pf"


def mim_cap_deck() -> str:
    """The mim_cap bench: each gallery array between a source on VPD and ground, AC at one frequency."""
    lines = [
        "mim_cap: capacitance from VPD to VSS of each gallery MiM array, from the AC current at one frequency",
    ]
    for index, array in enumerate(GALLERY_MIM):
        lines.append(f"v{index} vpd{index} 0 dc {{vdd / 2}} ac 1")
        lines.append(f"x{index} vpd{index} 0 {mim_name(array)}")
    lines += [".control", "set num_threads=1", f"ac lin 1 {MIM_FREQUENCY:g} {MIM_FREQUENCY:g}"]
    for index, array in enumerate(GALLERY_MIM):
        # the source's current flows into its positive node, so a capacitor draws -j w C
        lines.append(f"let {mim_figure(array)} = -1e12 * imag(i(v{index})) / (2 * pi * real(frequency))")
        lines.append(f"print {mim_figure(array)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# Routed cells. Each holds sending and receiving nfets. Net Nk runs from
# sender k's drain to receiver k's gate, the receivers' drains share OUT and
# every source and body is on VSS, so LVS sees every routed connection.
# Keep-out boxes steer the router and are not drawn. A wall is metal on li1,
# met1 and met2 that belongs to VSS and blocks the other nets.

ROUTED_DEVICE = Mos("nfet_01v8", 1.0, 0.15)
# room for wires around the devices and the wall
ROUTED_MARGIN = 2000


@dataclass(frozen=True)
class Routed:
    name: str
    senders: tuple[tuple[int, int], ...]
    receivers: tuple[tuple[int, int], ...]
    keepout: tuple[tuple[int, int, int, int], ...] = ()
    wall: tuple[int, int, int, int] | None = None

    @property
    def ports(self) -> tuple[str, ...]:
        return tuple(f"IN{k + 1}" for k in range(len(self.senders))) + ("OUT", "VSS")


ROUTED = (
    # five nets through a corridor of five tracks (rows 17 to 21), 9 um long
    Routed("route_channel",
           senders=tuple((0, 4000 * k) for k in range(5)),
           receivers=tuple((20000, 4000 * k) for k in range(5)),
           keepout=((5060, -10000, 14260, 7520), (5060, 9960, 14260, 30000))),
    # two nets along rows and two along columns, crossing in the middle
    Routed("route_crossing",
           senders=((0, 4000), (0, 8000), (5000, -4000), (9000, -4000)),
           receivers=((15000, 4000), (15000, 8000), (5000, 14000), (9000, 14000))),
    # one net round a VSS wall that stands across its way
    Routed("route_detour", senders=((0, 0),), receivers=((9000, 0),),
           wall=(4450, -5000, 4910, 6000)),
)


def _placed(layout: db.Layout, drawing: Drawing, x: int, y: int) -> dict[str, Pin]:
    core, found = mos_module.draw(layout, ROUTED_DEVICE)
    return route.place(drawing, core, found, x, y)


def routed_cell(layout: db.Layout, spec: Routed) -> db.Cell:
    top = layout.create_cell(spec.name)
    drawing = Drawing(layout, top)
    senders = [_placed(layout, drawing, x, y) for x, y in spec.senders]
    receivers = [_placed(layout, drawing, x, y) for x, y in spec.receivers]

    vss = [pins[net] for pins in senders + receivers for net in ("S", "B")]
    if spec.wall is not None:
        x0, y0, x1, y1 = spec.wall
        for layer in ("li1", "met1", "met2"):
            drawing.box(layer, x0, y0, x1, y1)
        mcon, via = rule("ct.1"), rule("via.1a")
        ys = contact_row(y0, y1 - y0, mcon, mcon + rule("ct.2"), rule("m1.5"))
        drawing.cuts("mcon", [(x0 + x1 - mcon) // 2], ys, mcon)
        ys = contact_row(y0, y1 - y0, via, via + rule("via.2"), rule("via.5a"))
        drawing.cuts("via", [(x0 + x1 - via) // 2], ys, via)
        vss.append(Pin("VSS", "met2", db.Box(x0, y0, x1, y1)))

    nets = [route.Net(f"N{k + 1}", [sender["D"], receiver["G"]])
            for k, (sender, receiver) in enumerate(zip(senders, receivers))]
    nets.append(route.Net("OUT", [pins["D"] for pins in receivers]))
    nets.append(route.Net("VSS", vss))
    obstacles = route.obstacles_of(top)
    for box in spec.keepout:
        for layer in route.LAYERS:
            obstacles[layer].insert(db.Box(*box))
    area = top.bbox().enlarged(ROUTED_MARGIN, ROUTED_MARGIN)
    route.route(drawing, nets, obstacles, area)

    for k, pins in enumerate(senders):
        drawing.label(Pin(f"IN{k + 1}", "met1", pins["G"].box))
    drawing.label(Pin("OUT", "met1", receivers[0]["D"].box))
    drawing.label(Pin("VSS", "met1", senders[0]["B"].box))
    return top


def routed_netlist(spec: Routed) -> str:
    lines = [f".subckt {spec.name} {' '.join(spec.ports)}"]
    for k in range(len(spec.senders)):
        lines += ROUTED_DEVICE.spice_lines(f"MS{k + 1}", f"N{k + 1}", f"IN{k + 1}", "VSS", "VSS")
        lines += ROUTED_DEVICE.spice_lines(f"MR{k + 1}", "OUT", f"N{k + 1}", "VSS", "VSS")
    lines.append(".ends")
    return "\n".join(lines) + "\n"
