"""Delay cell and output driver of the pixel, drawn and netlisted from one variant.

Inverter 1 (M7, M8) takes the Schmitt trigger's output on IN and drives MID,
which carries the MOS load (MC1, MC2) and the common input of the split second
inverter: the large copy (M9, M10) drives OUT into the electrode and the small
copy (M11, M12) drives OUTI, the gate of Mx. A weak M8 against the load makes
MID rise slowly, so the falling OUT edge (the pulse tail Td_f) is long while
OUTI turns Mx on soon after the ST flips.

The layout follows the Schmitt trigger's: nfets in a row below a channel of
met2 tracks, pfets in a mirrored row above it in one nwell with an n+ tap strip
on VDD, met1 drops from the pins to the tracks and a p+ guard ring as the VSS
strap.
"""

import klayout.db as db

from .. import layers
from ..geometry import Drawing, Pin
from ..primitives import guard_ring, mos
from ..rules import floor_grid, rule
from ..variant import Variant
from .schmitt import DEVICE_GAP, DROP_WIDTH, ROW_SHIFT, TRACK_PITCH, TRACK_WIDTH, DropClash, _tap_strip, _Wiring

CELL = "delay_cell"
PORTS = ("IN", "OUT", "OUTI", "VDD", "VSS")

# (device, source net, drain net); a load has its drain on its source's rail
NFETS = (("m7", "VSS", "MID"), ("m9", "VSS", "OUT"), ("m11", "VSS", "OUTI"), ("mc1", "VSS", "VSS"))
PFETS = (("m8", "VDD", "MID"), ("m10", "VDD", "OUT"), ("m12", "VDD", "OUTI"), ("mc2", "VDD", "VDD"))
GATES = {"m7": "IN", "m8": "IN", "m9": "MID", "m10": "MID", "m11": "MID", "m12": "MID", "mc1": "MID", "mc2": "MID"}
LOADS = ("mc1", "mc2")
PFET_NAMES = {name for name, _, _ in PFETS}

TRACKS = ("IN", "MID", "OUT", "OUTI")


def devices(variant: Variant) -> dict[str, mos.Mos]:
    sizes = variant.delay_cell
    table = {}
    for name, _, _ in NFETS:
        size = getattr(sizes, name)
        table[name] = mos.Mos("nfet_01v8", size.w, size.l, nf=size.nf)
    for name, _, _ in PFETS:
        size = getattr(sizes, name)
        table[name] = mos.Mos("pfet_01v8", size.w, size.l, nf=size.nf, body_tap=False)
    return table


def netlist(variant: Variant, name: str = CELL) -> str:
    """Schematic of the cell; every nfet body on VSS and every pfet body on VDD."""
    table = devices(variant)
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for device, source, drain in NFETS + PFETS:
        lines += table[device].spice_lines(device.upper(), drain, GATES[device], source, source)
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def draw(layout: db.Layout, variant: Variant, name: str = CELL) -> db.Cell:
    """The cell with its ports labelled; IN, OUT and OUTI on met2, VDD and VSS on met1."""
    shift = 0
    while True:
        top = layout.create_cell(name)
        try:
            _draw(layout, top, variant, shift)
        except DropClash as clash:
            layout.delete_cell(top.cell_index())
            if clash.final:
                raise
            shift += ROW_SHIFT
            continue
        return top


def _tie(d: Drawing, frame: db.Box, source: db.Box, drain: db.Box) -> None:
    """Join a load's drain bus to its source bus by a met1 bar right of the device."""
    half = DROP_WIDTH // 2
    x = frame.right + rule("m1.2") + half
    for bus in (source, drain):
        d.box("met1", bus.right - 10, bus.bottom, x + half, bus.top)
    d.box("met1", x - half, min(source.bottom, drain.bottom), x + half, max(source.top, drain.top))


def _draw(layout: db.Layout, top: db.Cell, variant: Variant, pfet_shift: int) -> None:
    d = Drawing(layout, top)
    table = devices(variant)
    cores = {name: mos.draw(layout, device) for name, device in table.items()}
    half = DROP_WIDTH // 2

    # nfet row: gate pad bottom left, source bus bottom, drain bus top
    placed = {}
    frames = {}
    shifts = {}
    x = 0
    for name, _, _ in NFETS:
        cell, pins = cores[name]
        frame = cell.bbox()
        shift = db.Trans(x - frame.left, 0)
        d.place(cell, shift)
        shifts[name] = shift
        placed[name] = {net: pin.moved(shift) for net, pin in pins.items()}
        frames[name] = frame.transformed(shift)
        x = frames[name].right + DEVICE_GAP
    n_top = max(frames[name].top for name, _, _ in NFETS)
    n_right = x - DEVICE_GAP

    # channel tracks
    base = n_top + TRACK_PITCH
    track_y = {net: base + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    channel_top = track_y[TRACKS[-1]] + TRACK_PITCH

    # pfet row mirrored and aligned at the top, next to the n+ tap strip (LU.3)
    row_height = max(cores[name][0].bbox().height() for name, _, _ in PFETS)
    x = pfet_shift
    pfet_frames = {}
    for name, _, _ in PFETS:
        cell, pins = cores[name]
        frame = cell.bbox().transformed(db.Trans(db.Trans.M0))
        shift = db.Trans(db.Trans.M0, x - frame.left, channel_top + row_height - frame.top)
        d.place(cell, shift)
        placed[name] = {net: pin.moved(shift) for net, pin in pins.items()}
        pfet_frames[name] = cell.bbox().transformed(shift)
        x = pfet_frames[name].right + DEVICE_GAP
    frames.update(pfet_frames)
    p_top = max(pfet_frames[name].top for name, _, _ in PFETS)
    p_right = x - DEVICE_GAP

    # n+ tap strip on VDD above the pfets, one nwell over the row
    right = max(n_right, p_right) + DEVICE_GAP
    strip_tap, strip = _tap_strip(d, -DEVICE_GAP // 2, right, p_top + rule("m1.2") + 200)
    well = strip_tap
    for frame in pfet_frames.values():
        well += frame
    d.add("nwell", well.enlarged(rule("difftap.10"), rule("difftap.10")))

    wiring = _Wiring(d, TRACKS)

    # gates
    for name, net in GATES.items():
        pad = placed[name]["G"].box
        toward = pad.bottom if name in PFET_NAMES else pad.top
        wiring.drop(net, pad.center().x, toward, track_y)

    # drains to their tracks, loads tied to their rail
    for name, _, drain_net in NFETS:
        bus = placed[name]["D"].box
        if name in LOADS:
            _tie(d, frames[name], placed[name]["S"].box, bus)
        else:
            wiring.drop(drain_net, bus.center().x, bus.top, track_y)
    for name, _, drain_net in PFETS:
        bus = placed[name]["D"].box
        source = placed[name]["S"].box
        if name in LOADS:
            _tie(d, frames[name], source, bus)
        else:
            wiring.drop(drain_net, bus.center().x, bus.bottom, track_y)
        # in the mirrored row the source bus is on top, under the strip
        x = floor_grid(source.center().x)
        d.box("met1", x - half, source.top - 10, x + half, strip.top)
    wiring.finish(track_y, final=pfet_shift > n_right + 2 * (DROP_WIDTH + rule("m1.2")))

    # ring around all drawn so far, then the met2 tracks
    ring_box = top.bbox()
    ring = guard_ring.GuardRing(variant.guard_ring.width, variant.guard_ring.spacing)
    _, strap = guard_ring.draw(d, ring_box, ring)

    # psdm from each nfet body tap down to the ring's psdm (psdm.1 at small spacings)
    ring_psdm_top = guard_ring.implant_hole(ring_box, ring).bottom
    psdm = layers.index(layout, "psdm")
    for name, _, _ in NFETS:
        for implant in db.Region(cores[name][0].begin_shapes_rec(psdm)).transformed(shifts[name]).each():
            box = implant.bbox()
            d.box("psdm", box.left, ring_psdm_top, box.right, box.bottom)

    tracks = {}
    for net, y in track_y.items():
        xs = wiring.reach[net]
        tracks[net] = d.box("met2", min(xs) - half, y - TRACK_WIDTH // 2, max(xs) + half, y + TRACK_WIDTH // 2)

    # nfet source buses and body straps down to the ring strap
    for name, _, _ in NFETS:
        pin = placed[name]["S"].box
        x = floor_grid(pin.center().x)
        d.box("met1", x - half, strap.box.top - 10, x + half, pin.bottom + 10)

    for net in ("IN", "OUT", "OUTI"):
        d.label(Pin(net, "met2", tracks[net]))
    d.label(Pin("VDD", "met1", strip))
    d.label(Pin("VSS", "met1", strap.box))



# The bench's IN edges are linear ramps whose 10-90% parts are the Schmitt
# trigger's output edges, 450 ns rising and 100 ns falling, from
# benches/design/sto_edge.sp (schematic, tt, 27 C, STO loaded by Mr and M7, M8).
STEP_NS = 1
RISE_STEPS = 560
FALL_STEPS = 125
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
