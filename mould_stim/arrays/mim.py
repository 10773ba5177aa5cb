# ----------------------------------------------------------------------------
# arrays/mim.py    common-centroid MiM arrays in a guard ring
# ----------------------------------------------------------------------------

import klayout.db as db

from .. import sizes
from ..geometry import Painter
from ..devices.mim import mim
from ..route import Router, region
from . import centroid
from .unit import DUMMY, check_groups, kit_of, layout_grid, once, ring_around

BOTTOM = "BOT"                  # bottom plates of every group
RAIL = "VSS"                    # both plates of every dummy, and the guard ring
GAP = 2.0                       # um between unit cells, past TopMetal1.space and capm.met3_space

# cells of the primitive library: unit plate and groups, or None for the sizing file's
CELLS = {
    "arr_mim_124":  ({"w": 10.0, "l": 10.0}, {"a": 1, "b": 2, "c": 4}),
    "arr_mim_hold": (None, {"g": 4, "c": 4}),
}
HOLD = ("mirror.hold_gate", "mirror.hold_cascode")

# the own unit beside the kit's PCell of the same plate, the overshoot size
UNITS = {
    "sg13g2": {"mim_w26_l26":       (26.0, 26.0, False),
               "mim_pcell_w26_l26": (26.0, 26.0, True)},
}


# ============================================================================
# Arguments
# ============================================================================

def ports(groups):
    """Port names in schematic order: each group's top plate, then BOT and VSS."""
    return [f"T{group.upper()}" for group in groups] + [BOTTOM, RAIL]


def hold_unit(kit):
    """A quarter of the overshoot capacitors' plate, both of one size in the sizing file."""
    parts = sizes.load(kit)
    plates = {(parts[part]["w"], parts[part]["l"], parts[part]["nf"]) for part in HOLD}
    if len(plates) != 1:
        raise ValueError(f"MiM array: {' and '.join(HOLD)} differ in size: {sorted(plates)}")
    w, l, nf = plates.pop()
    if nf != 1:
        raise ValueError(f"MiM array: {HOLD[0]} has {nf} plates, not one")
    return {"w": kit.snap(w / 2), "l": kit.snap(l / 2)}


# ============================================================================
# Array
# ============================================================================

def array(layout, kit, name, size, groups):
    """A common-centroid array of MiM units in a ring of dummies and a guard ring.

    groups maps each group name to its unit count, in port order. Each
    group's top plates join on its own net, TA for group a, routed on its
    own track; every bottom plate is on BOT. Both plates of each dummy and
    the guard ring are on VSS. Returns the cell and its group map, whose
    boxes are centred on the plates.
    """
    kit = kit_of(kit)
    names, counts = check_groups(groups)
    pattern = centroid.pattern(counts)
    grid = layout_grid(pattern)
    try:
        w, l = size["w"], size["l"]
    except (KeyError, TypeError):
        raise ValueError(f"MiM array: size {size!r} does not hold w and l") from None
    unit = mim(layout, kit, w, l, name=f"{name}_unit")
    cell = layout.create_cell(name)
    router = Router(layout, cell, kit)
    pitch = router.stack.pitch * kit.dbu
    to = kit.to_dbu
    box = unit.cell.bbox()

    def net(plate, label):
        if label == centroid.DUMMY:
            return RAIL
        return f"T{names[label].upper()}" if plate == "top" else BOTTOM

    # room below each row for its nets
    rows = [once([net(plate, label) for label in line for plate in ("top", "bottom")])
            for line in grid]
    pitch_x = box.width() + to(GAP)
    pitch_y = box.height() + to((max(map(len, rows)) + 3) * pitch)

    # placement, pins escaping below
    units = []
    around = centred(unit)
    for row, line in enumerate(grid):
        for column, label in enumerate(line):
            shift = db.Vector(column * pitch_x - box.left, row * pitch_y - box.bottom)
            cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans(shift)))
            for plate in ("top", "bottom"):
                access = unit.access[plate]
                router.add(net(plate, label), access.moved(shift), "below")
            edge = around.moved(shift)
            units.append({"group": DUMMY if label == centroid.DUMMY else names[label],
                          "box": [edge.left, edge.bottom, edge.right, edge.top]})

    # tracks round the units, inside the guard ring
    placed = cell.bbox().to_dtype(kit.dbu)
    area = region(kit, (placed.left, placed.bottom, placed.right, placed.top),
                  below=len(rows[0]) + 3, above=1, sides=2)
    ring_around(layout, kit, cell, router, units, area, "nmos", RAIL)

    labelled = ports(names)
    router.route(area, order=labelled[:-2] + [BOTTOM, RAIL])
    router.label(labelled)
    return cell, {"cell": name, "kit": kit.name, "device": "mim", "units": units}


def centred(unit):
    """The unit cell's bounding box, widened to centre it on the plate."""
    box = unit.cell.bbox()
    plate = unit.plate
    twice_x = plate.left + plate.right
    twice_y = plate.bottom + plate.top
    left = min(box.left, twice_x - box.right)
    bottom = min(box.bottom, twice_y - box.top)
    return db.Box(left, bottom, twice_x - left, twice_y - bottom)


# ============================================================================
# Library cells
# ============================================================================

def library_size(kit, name):
    size, _ = CELLS[name]
    return size if size is not None else hold_unit(kit)


def library_cell(layout, kit, name):
    _, groups = CELLS[name]
    return array(layout, kit, name, library_size(kit, name), groups)


def unit_cell(layout, kit, name):
    """One MiM unit with its plates labelled TOP and BOT on their access strips."""
    w, l, pcell = UNITS[kit.name][name]
    unit = mim(layout, kit, w, l, name=f"{name}_plates", pcell=pcell)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(unit.cell.cell_index(), db.Trans()))
    paint = Painter(layout, cell, kit)
    for port, plate in (("TOP", "top"), ("BOT", "bottom")):
        access = unit.access[plate]
        centre = access.box.center()
        paint.label(access.metal, port, centre.x * kit.dbu, centre.y * kit.dbu,
                    pin_box=access.box)
    return cell
