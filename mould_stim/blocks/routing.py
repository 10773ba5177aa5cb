# ----------------------------------------------------------------------------
# blocks/routing.py    router test cells of the primitive library
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from ..route import Router, Stack, region
from . import Placed, Row

UNIT = {"w": 1.0, "l": 0.5, "nf": 1}
TEMPLATES = Path(__file__).parent

PORTS = {
    "rt_shield": ("SIG", "N1", "N2", "N3", "D", "VSS"),
    "rt_ripup":  ("X", "Y", "Z", "W", "VSS"),
}


def rt_shield(layout, kit):
    """A shielded net from M5's gate up to M6's drain, across N1 to N3."""
    cell = layout.create_cell("rt_shield")
    row = Row(layout, cell, kit)
    pitch = Stack(kit).pitch * kit.dbu
    left = [row.add("nfet_lv", UNIT, "rt_unit") for _ in range(3)]
    # room for SIG's shields beside the middle device's gate
    row.skip(4 * pitch)
    middle = row.add("nfet_lv", UNIT, "rt_unit")
    row.skip(4 * pitch)
    right = [row.add("nfet_lv", UNIT, "rt_unit") for _ in range(3)]
    channel = 12
    top = place_above(cell, kit, middle, row.top() + channel * pitch)

    router = Router(layout, cell, kit)
    for number, (a, b) in enumerate(zip(left, right), start=1):
        router.add(f"N{number}", a.g[0], "above")
        router.add(f"N{number}", b.g[0], "above")
    router.add("SIG", middle.g[0], "above")
    router.add("SIG", top.d[0], "below")
    for device in left + [middle] + right:
        router.add("D", device.d[0], "below")
        router.add("VSS", device.s[0], "below")
        router.add("VSS", device.b[0], "below")
    router.add("VSS", top.s[0], "below")
    router.add("VSS", top.b[0], "below")
    router.add("VSS", top.g[0], "above")
    router.shield("SIG")
    height = (top.device.cell.bbox().height() + top.shift.y) * kit.dbu
    router.route(region(kit, (0.0, row.bottom(), row.right(), height), below=4, above=3,
                        sides=2),
                 order=["SIG", "N1", "N2", "N3", "D", "VSS"])
    router.label(PORTS["rt_shield"])
    return cell


# drain, gate and source nets of each device
RIPUP = (("Z", "W", "Y"), ("X", "VSS", "Y"), ("Y", "W", "X"), ("Y", "Z", "X"))

# tracks below and to each side, chosen for each kit so that VSS needs one rip-up
RIPUP_ROOM = {"sky130": (3, 1), "sg13g2": (4, 2)}


def rt_ripup(layout, kit):
    """Four devices whose net VSS, of five pins, routes only after a rip-up."""
    cell = layout.create_cell("rt_ripup")
    row = Row(layout, cell, kit)
    router = Router(layout, cell, kit)
    for drain, gate, source in RIPUP:
        device = row.add("nfet_lv", UNIT, "rt_unit")
        router.add(drain, device.d[0], "below")
        router.add(source, device.s[0], "below")
        router.add("VSS", device.b[0], "below")
        router.add(gate, device.g[0], "above")
    below, sides = RIPUP_ROOM[kit.name]
    router.route(row.region(below=below, above=2, sides=sides),
                 order=["X", "Y", "Z", "W", "VSS"])
    router.label(PORTS["rt_ripup"])
    return cell


def place_above(cell, kit, below, y):
    """The device of a placed one again, at the same x and its bottom at y um."""
    device = below.device
    box = device.cell.bbox()
    shift = db.Vector(below.shift.x, kit.to_dbu(y) - box.bottom)
    cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(shift)))
    return Placed(device, shift)


CELLS = {
    "rt_shield": rt_shield,
    "rt_ripup":  rt_ripup,
}
