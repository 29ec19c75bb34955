"""The PFM pixel laid out whole: the cells of the loop in a strip under the MiM array.

Floorplan (architecture, section 4): the Schmitt trigger, the charging path
and the delay cell with its output driver stand in a strip along the bottom
edge, each in its own p+ ring, with a slot left for the 1:1 nfet mirror of the
second release (design review SR2). The photodiode, in its own ring, ends the
strip on the right, outside the array, with no metal over its window. The
stacked MiM array covers the rest of the core above the circuits. Circuits are
wired by the router on li1, met1 and met2 only, under the array's met3 plate
(VSS). VPD leaves the array's met4 plate through one via stack in a hole of
the met3 plate, where one active unit is left out, and reaches the ST input
on met2. VDD, VSS, OUT and VPD are labelled in the top cell.

The schematic netlist is flat: each cell's devices under its instance name,
inner nets prefixed the same way, from the same variant as the layout.
"""

from ..primitives import mim, photodiode
from ..variant import Variant
from . import charge_path, delay_cell, schmitt

CELL = "pfm_pixel"
PORTS = ("VDD", "VSS", "OUT", "VPD")

# The active MiM unit left out for the VPD via stack: row and column inside
# the dummy ring, counted from the lower left. Row 4 lies above the strip of
# circuits, so the stack lands on met2 in the routing channel over the strip,
# and column 1 stands over the Schmitt trigger's input.
HOLE = (4, 1)

# Each cell of the pixel: its instance name and the pixel net on each port, in
# the port order of the cell.
INSTANCES = (
    ("xst", schmitt, {"IN": "VPD", "OUT": "STO", "VDD": "VDD", "VSS": "VSS"}),
    ("xcp", charge_path, {"VDD": "VDD", "OUTI": "OUTI", "STO": "STO", "VPD": "VPD", "VSS": "VSS"}),
    ("xdelay", delay_cell, {"IN": "STO", "OUT": "OUT", "OUTI": "OUTI", "VDD": "VDD", "VSS": "VSS"}),
    ("xpd", photodiode, {"VPD": "VPD", "VSS": "VSS"}),
    ("xmim", mim, {"VPD": "VPD", "VSS": "VSS"}),
)


def _cell_netlist(module, chosen: Variant) -> str:
    if module is mim:
        return mim.netlist_of(chosen.mim, mim.CELL, holes=(HOLE,))
    return module.netlist(chosen)


def flatten(subckt: str, instance: str, nets: dict[str, str]) -> list[str]:
    """The device lines of one .subckt, renamed for the instance: ports mapped to
    the pixel's nets, inner nets and device names prefixed by the instance."""
    lines = [line for line in subckt.splitlines() if line.strip() and not line.startswith("*")]
    if not lines or not lines[0].lower().startswith(".subckt") or lines[-1].lower() != ".ends":
        raise ValueError(f"{instance}: not one .subckt ... .ends block")
    ports = lines[0].split()[2:]
    missing = sorted(set(ports) ^ set(nets))
    if missing:
        raise ValueError(f"{instance}: ports and nets differ in {', '.join(missing)}")
    tag = instance[1:].upper()
    out = []
    for line in lines[1:-1]:
        words = line.split()
        name, rest = words[0], words[1:]
        model = next(index for index, word in enumerate(rest) if word.startswith("sky130_fd_pr__"))
        mapped = [nets.get(net, f"{tag}_{net}") for net in rest[:model]]
        out.append(" ".join([f"{name[0]}{tag}_{name[1:]}", *mapped, *rest[model:]]))
    return out


def netlist(chosen: Variant, name: str = CELL) -> str:
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    for instance, module, nets in INSTANCES:
        lines.append(f"* {instance}: {module.CELL}")
        lines += flatten(_cell_netlist(module, chosen), instance, nets)
    lines.append(".ends")
    return "\n".join(lines) + "\n"
