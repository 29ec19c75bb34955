"""Delay cell and output driver of the pixel, drawn and netlisted from one variant."""

import klayout.db as db

from .. import layers, route
from ..geometry import Drawing, Pin
from ..primitives import guard_ring, mos
from ..rules import CONTACT, floor_grid, nm, rule
from ..variant import Variant

CELL = "delay_cell"
PORTS = ("IN", "OUT", "OUTI", "VDD", "VSS")

# (device, source net, drain net); a load has its drain on its source's rail.
# M7 is weak and M8 strong, so MID falls behind a rising IN more slowly than
# it rises behind a falling one.
NFETS = (("m7", "VSS", "MID"), ("m9", "VSS", "OUT"), ("m11", "VSS", "OUTI"), ("mc1", "VSS", "VSS"))
PFETS = (("m8", "VDD", "MID"), ("m10", "VDD", "OUT"), ("m12", "VDD", "OUTI"), ("mc2", "VDD", "VDD"))
GATES = {"m7": "IN", "m8": "IN", "m9": "MID", "m10": "MID", "m11": "MID", "m12": "MID", "mc1": "MID", "mc2": "MID"}


def devices(variant: Variant) -> dict[str, mos.Mos]:
    return mos.rows(variant.delay_cell, NFETS, PFETS)


def netlist(variant: Variant, name: str = CELL) -> str:
    """Schematic of the cell; every nfet body on VSS and every pfet body on VDD."""
    table = devices(variant)
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device, source, drain in NFETS + PFETS:
        lines += table[device].spice_lines(device.upper(), drain, GATES[device], source, source)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# room between devices and around the rows, in router tracks
DEVICE_GAP = 3 * route.PITCH
CHANNEL = 6 * route.PITCH
MARGIN = 2 * route.PITCH
# the length of a bus that the router is given as its pin
BUS_END = 6 * route.PITCH


def draw(layout: db.Layout, variant: Variant, name: str = CELL) -> db.Cell:
    """The cell with its ports labelled on met1: IN on M7's gate, OUT and OUTI on the pfet drains.

    Each device goes on the first shift that puts a track point in every pin.
    Where the router then can't finish, the cell is drawn again with each
    device on the first shift at which the router reaches every pin past the
    device's own shapes (M9 at 4 or 32 fingers needs it), a slower search.
    """
    try:
        return _draw(layout, variant, name, reachable=False)
    except route.RouteError:
        layout.delete_cell(layout.cell(name).cell_index())
        return _draw(layout, variant, name, reachable=True)


def _draw(layout: db.Layout, variant: Variant, name: str, reachable: bool) -> db.Cell:
    top = layout.create_cell(name)
    d = Drawing(layout, top)
    table = devices(variant)
    cores = {device: mos.draw(layout, mos_device) for device, mos_device in table.items()}

    # nfet row: gate pad bottom left, source bus bottom, drain bus top
    placed = {}
    frames = {}
    x = 0
    for device, _, _ in NFETS:
        cell, _ = cores[device]
        frame = cell.bbox()
        trans = _on_tracks(cores[device], db.Trans(x - frame.left, 0), reachable)
        placed[device] = _place(d, cores[device], trans)
        frames[device] = frame.transformed(trans)
        x = frames[device].right + DEVICE_GAP
    n_top = max(frames[device].top for device, _, _ in NFETS)

    # pfet row mirrored, so that the source buses face the n+ tap strip (LU.3)
    row_height = max(cores[device][0].bbox().height() for device, _, _ in PFETS)
    row_top = n_top + CHANNEL + row_height
    x = 0
    for device, _, _ in PFETS:
        cell, _ = cores[device]
        frame = cell.bbox().transformed(db.Trans(db.Trans.M0))
        trans = _on_tracks(cores[device], db.Trans(db.Trans.M0, x - frame.left, row_top - frame.top), reachable)
        placed[device] = _place(d, cores[device], trans)
        frames[device] = cell.bbox().transformed(trans)
        x = frames[device].right + DEVICE_GAP
    p_top = max(frames[device].top for device, _, _ in PFETS)
    left = min(frame.left for frame in frames.values())
    right = max(frame.right for frame in frames.values())

    # n+ tap strip on VDD above the pfets, its met1 strap centred on a track row
    strip_y0 = _track_row_above(p_top + MARGIN) - (CONTACT + 2 * rule("licon.7")) // 2
    strip_tap, strip = guard_ring.n_tap_strip(d, left, right, strip_y0)
    well = strip_tap
    for device, _, _ in PFETS:
        well += frames[device]
    d.add("nwell", well.enlarged(rule("difftap.10"), rule("difftap.10")))

    # p+ guard ring, the VSS strap, with its bottom side on a track row
    ring = guard_ring.GuardRing(variant.guard_ring.width, variant.guard_ring.spacing)
    core = top.bbox().enlarged(MARGIN, MARGIN)
    strap_below = nm(ring.spacing) + floor_grid((nm(ring.width) - CONTACT) // 2) + CONTACT // 2
    bottom = _track_row_below(core.bottom - strap_below) + strap_below
    core = db.Box(core.left, bottom, core.right, core.top)
    outer, strap = guard_ring.draw(d, core, ring)
    metal = db.Box(strap.box.left, strap.box.bottom, strap.box.right, outer.top - (strap.box.bottom - outer.bottom))

    # psdm from each nfet body tap down to the ring's psdm (psdm.1 at small spacings)
    ring_psdm_top = guard_ring.implant_hole(core, ring).bottom
    psdm = layers.index(layout, "psdm")
    for device, _, _ in NFETS:
        trans = placed[device][1]
        for implant in db.Region(cores[device][0].begin_shapes_rec(psdm)).transformed(trans).each():
            box = implant.bbox()
            d.box("psdm", box.left, ring_psdm_top, box.right, box.bottom)

    # Each nfet's body strap is bridged to its source bus at the right end: the
    # strap is too thin for a via and too close to the bus for a wire of its
    # own. A bridge along the whole bus would make wide metal (m1.3ab).
    pins = {device: found for device, (found, _) in placed.items()}
    for device, _, _ in NFETS:
        source, body = pins[device]["S"].box, pins[device]["B"].box
        end = min(source.right, body.right)
        d.box("met1", end - route.WIDTH["met1"], body.top, end, source.bottom)

    # the ring strap widened to a full wire on its track row
    rail_y = strap.box.center().y
    rail = d.box("met1", strap.box.left, rail_y - route.HALF["met1"], strap.box.right, rail_y + route.HALF["met1"])

    # nets
    wanted = {net: [] for net in ("IN", "MID", "OUT", "OUTI", "VSS", "VDD")}
    for device, gate in GATES.items():
        wanted[gate].append(pins[device]["G"])
    for device, source, drain in NFETS + PFETS:
        wanted[source].append(_end(pins[device]["S"]))
        wanted[drain].append(_end(pins[device]["D"]))
    wanted["VSS"].append(Pin("VSS", "met1", rail))
    wanted["VDD"].append(Pin("VDD", "met1", strip))
    nets = [route.Net(net, pins_of_net) for net, pins_of_net in wanted.items()]
    route.route(d, nets, route.obstacles_of(top), db.Box(rail.left, rail.bottom, rail.right, metal.top))

    d.label(Pin("IN", "met1", pins["m7"]["G"].box))
    d.label(Pin("OUT", "met1", pins["m10"]["D"].box))
    d.label(Pin("OUTI", "met1", pins["m12"]["D"].box))
    d.label(Pin("VDD", "met1", strip))
    d.label(Pin("VSS", "met1", strap.box))
    return top


def _end(pin: Pin) -> Pin:
    """The left end of a bus as its pin.

    The router tests every track point of a pin, which costs seconds on the
    buses of 64 fingers, and the rest of the bus still belongs to the net.
    """
    box = pin.box
    return Pin(pin.net, pin.layer, db.Box(box.left, box.bottom, min(box.right, box.left + BUS_END), box.top))


def _on_tracks(core: tuple[db.Cell, dict[str, Pin]], trans: db.Trans, reachable: bool) -> db.Trans:
    """The placement moved by the least shift that puts a track point in every pin, or with
    reachable, at which the router reaches every pin past the device's own shapes."""
    cell, pins = core
    obstacles = None
    if reachable:
        obstacles = {layer: region.transformed(trans) for layer, region in route.obstacles_of(cell).items()}
    dx, dy = route.offset_to_tracks((pin.moved(trans) for pin in pins.values()), obstacles)
    return db.Trans(dx, dy) * trans


def _place(d: Drawing, core: tuple[db.Cell, dict[str, Pin]], trans: db.Trans) -> tuple[dict[str, Pin], db.Trans]:
    cell, pins = core
    d.place(cell, trans)
    return {net: pin.moved(trans) for net, pin in pins.items()}, trans


def _track_row_above(y: int) -> int:
    return -(-y // route.PITCH) * route.PITCH


def _track_row_below(y: int) -> int:
    return y // route.PITCH * route.PITCH


# The bench's IN edges are linear ramps whose 10-90% parts are the Schmitt
# trigger's output edges, 57.0 ns rising and 5.8 ns falling, as printed by
# benches/design/sto_edge.sp (schematic, tt, 27 C, STO loaded by Mr and M7, M8;
# 56.9 and 5.7 ns at a quarter of its step). A ramp is its 10-90% time over 0.8.
STEP_NS = 1
RISE_STEPS = 71
FALL_STEPS = 7
PULSE_STEPS = 3000
SETTLE_STEPS = 200
TAIL_STEPS = 3000
# Mx's source sits at a mid VPD
VPD = 0.6

FIGURES = ("td_r_ns", "td_f_ns", "t_wait_ns", "td_outi_f_ns", "out_peak_ratio", "r_on_ohm")


def bench(variant: Variant) -> str:
    """The delay bench: IN driven like STO, OUT into the electrode, OUTI into a Mx of the variant's size."""
    size = variant.charge_path.mx
    mx = mos.Mos("nfet_01v8_lvt", size.w, size.l, nf=size.nf)
    lines = [
        "delay: the delay cell from an STO-like edge, OUT into the electrode and OUTI into the gate of Mx",
        "* Written by python -m pallet_pixel.build benches from variants/base.yaml. IN rises in",
        "* rise_time and falls in fall_time, and stays above VDD/2 for pulse_time (3 us),",
        "* so the figures at the end of the pulse are those of a long pulse into the electrode.",
        f".param step_time = {STEP_NS}n",
        f".param rise_time = {{{RISE_STEPS} * step_time}}",
        f".param fall_time = {{{FALL_STEPS} * step_time}}",
        f".param pulse_time = {{{PULSE_STEPS} * step_time}}",
        f".param settle = {{{SETTLE_STEPS} * step_time}}",
        f".param tail = {{{TAIL_STEPS} * step_time}}",
        ".param fall_start = {settle + rise_time / 2 + pulse_time - fall_time / 2}",
        ".param stop_time = {fall_start + fall_time + tail}",
        ".csparam step_time = {step_time}",
        ".csparam fall_start = {fall_start}",
        ".csparam stop_time = {stop_time}",
        ".csparam settle = {settle}",
        "",
        "vdd vdd 0 {vdd}",
        "vin in 0 pwl(0 0 {settle} 0 {settle + rise_time} {vdd} {fall_start} {vdd} {fall_start + fall_time} 0)",
        "xdut in out outi vdd 0 delay_cell",
        "vsense out sense 0",
        "xload sense 0 electrode",
        f"vvpd vpd 0 {VPD:g}",
    ]
    lines += mx.spice_lines("MX", "vdd", "outi", "vpd", "0")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "tran $&step_time $&stop_time 0 $&step_time",
        "let half_vdd = 0.5 * v(vdd)[0]",
        "meas tran in_rise when v(in)=half_vdd rise=1",
        "meas tran in_fall when v(in)=half_vdd fall=1",
        "meas tran out_rise when v(out)=half_vdd rise=1",
        "meas tran out_fall when v(out)=half_vdd fall=1",
        "meas tran outi_rise when v(outi)=half_vdd rise=1",
        "meas tran outi_fall when v(outi)=half_vdd fall=1",
        "meas tran out_peak max v(out) from=$&settle to=$&fall_start",
        "meas tran out_end find v(out) at=$&fall_start",
        "meas tran i_end find i(vsense) at=$&fall_start",
        "let td_r_ns = 1e9 * (out_rise - in_rise)",
        "let td_f_ns = 1e9 * (out_fall - in_fall)",
        "let t_wait_ns = 1e9 * (outi_rise - in_rise)",
        "let td_outi_f_ns = 1e9 * (outi_fall - in_fall)",
        "let out_peak_ratio = out_peak / v(vdd)[0]",
        "let r_on_ohm = (v(vdd)[0] - out_end) / i_end",
        f"print {' '.join(FIGURES)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"
