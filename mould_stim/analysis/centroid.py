# ----------------------------------------------------------------------------
# analysis/centroid.py    gate-area centroids of a drawn unit array
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from fractions import Fraction
from numbers import Integral
from pathlib import Path

import klayout.db as db

from .. import kits
from . import AnalysisError, read_json

DUMMY = "dummy"                 # group of a dummy unit in the map
LIMIT = 1                       # dbu, in x and in y

# layers whose overlap is a unit's device: a MOS gate, or a MiM's dielectric
GATES = {
    "sky130": ("poly", "diff"),
    "sg13g2": ("GatPoly", "Activ"),
}
PLATES = {
    "sky130": ("capm",),
    "sg13g2": ("MIM",),
}
DEVICES = {"mos": GATES, "mim": PLATES}


@dataclass
class Unit:
    group: str
    box: db.Box


@dataclass
class Result:
    cell: str
    centre: tuple               # centre of all unit boxes, dbu, exact
    errors: dict                # group -> centroid less centre, (x, y) dbu, exact
    worst: tuple                # group and (x, y) of the largest error


# ============================================================================
# Group map
# ============================================================================


def read_map(path):
    """Cell, kit and unit boxes of a group map, every field checked."""
    path = Path(path)
    found = read_json(path, "group map")

    keys = {"cell", "kit", "units"}
    if not isinstance(found, dict) or not keys <= set(found) <= keys | {"device"}:
        raise AnalysisError(f"{path}: a group map holds exactly cell, kit and units, "
                            f"and may name its device")
    cell, kit_name, entries = found["cell"], found["kit"], found["units"]
    device = found.get("device", "mos")
    if device not in DEVICES:
        raise AnalysisError(f"{path}: device {device!r} is none of {', '.join(DEVICES)}")
    if not isinstance(cell, str) or not cell:
        raise AnalysisError(f"{path}: cell is not a name")
    if not isinstance(kit_name, str):
        raise AnalysisError(f"{path}: kit is not a name")
    try:
        kit = kits.get(kit_name)
    except kits.KitError as error:
        raise AnalysisError(f"{path}: {error}") from None
    if kit.name not in GATES:
        raise AnalysisError(f"{path}: no gate layers known for kit {kit.name}")
    if not isinstance(entries, list) or not entries:
        raise AnalysisError(f"{path}: units is not a list of units")

    # units
    units = []
    for index, entry in enumerate(entries):
        where = f"{path}: unit {index}"
        if not isinstance(entry, dict) or set(entry) != {"group", "box"}:
            raise AnalysisError(f"{where} holds exactly group and box")
        group, box = entry["group"], entry["box"]
        if not isinstance(group, str) or not group:
            raise AnalysisError(f"{where}: group is not a name")
        if (not isinstance(box, list) or len(box) != 4
                or any(isinstance(value, bool) or not isinstance(value, Integral)
                       for value in box)):
            raise AnalysisError(f"{where}: box is not four whole database units")
        left, bottom, right, top = box
        if left >= right or bottom >= top:
            raise AnalysisError(f"{where}: box {box} is not left, bottom, right, top")
        units.append(Unit(group, db.Box(left, bottom, right, top)))
    if all(unit.group == DUMMY for unit in units):
        raise AnalysisError(f"{path}: every unit is a dummy")
    return cell, kit, units, device


# ============================================================================
# Gates
# ============================================================================


def gates(gds, cell_name, kit, device="mos"):
    """Gate (or MiM plate) polygons of a cell and everything under it, in its coordinates."""
    gds = Path(gds)
    if not gds.is_file():
        raise AnalysisError(f"no GDS {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise AnalysisError(f"{gds}: unreadable ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise AnalysisError(f"{gds}: no cell {cell_name}")

    return list(device_region(layout, cell, kit, device, f"{gds}: cell {cell_name}").each())


def device_region(layout, cell, kit, device, where):
    """The overlap of the device's layers in a cell; none raises AnalysisError."""
    names = DEVICES[device][kit.name]
    found = None
    for name in names:
        index = layout.find_layer(*kit.layer(name))
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        found = region if found is None else found & region
    if found.is_empty():
        raise AnalysisError(f"{where} holds no {'gate' if device == 'mos' else 'plate'} "
                            f"({' AND '.join(names)})")
    return found


def moments(polygon):
    """Twice the area and six times the first moments of a polygon, exact."""
    area, x, y = 0, 0, 0
    contours = [list(polygon.each_point_hull())]
    contours += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]

    # the hull and the holes run opposite ways, so their signed sums net out
    for points in contours:
        for here, there in zip(points, points[1:] + points[:1]):
            cross = here.x * there.y - there.x * here.y
            area += cross
            x += (here.x + there.x) * cross
            y += (here.y + there.y) * cross
    return area, x, y


# ============================================================================
# Check
# ============================================================================


def check(gds, group_map):
    """Each group's gate-area centroid against the array centre, within LIMIT dbu."""
    cell, kit, units, device = read_map(group_map)
    shapes = gates(gds, cell, kit, device)

    # each gate in exactly one unit box
    held = [[] for _ in units]
    for polygon in shapes:
        bounds = polygon.bbox()
        inside = [index for index, unit in enumerate(units) if bounds.inside(unit.box)]
        if not inside:
            raise AnalysisError(f"{gds}: gate {bounds} of {cell} lies in no unit box")
        if len(inside) > 1:
            raise AnalysisError(f"{gds}: gate {bounds} of {cell} lies in units "
                                f"{', '.join(map(str, inside))}")
        held[inside[0]].append(polygon)
    for index, unit in enumerate(units):
        if not held[index]:
            raise AnalysisError(f"{gds}: unit {index} ({unit.group}, {unit.box}) "
                                f"of {cell} holds no gate")

    # centre of every unit box, dummies included
    left = min(unit.box.left for unit in units)
    bottom = min(unit.box.bottom for unit in units)
    right = max(unit.box.right for unit in units)
    top = max(unit.box.top for unit in units)
    centre = (Fraction(left + right, 2), Fraction(bottom + top, 2))

    # area-weighted centroid of each group
    sums = {}
    for unit, polygons in zip(units, held):
        if unit.group == DUMMY:
            continue
        total = sums.setdefault(unit.group, [0, 0, 0])
        for polygon in polygons:
            for place, value in enumerate(moments(polygon)):
                total[place] += value
    errors = {group: (Fraction(x, 3 * area) - centre[0], Fraction(y, 3 * area) - centre[1])
              for group, (area, x, y) in sums.items()}

    # largest first, a tie kept in map order
    def size(group):
        return max(abs(errors[group][0]), abs(errors[group][1]))

    ranked = sorted(errors, key=size, reverse=True)
    off = [group for group in ranked if size(group) > LIMIT]
    if off:
        text = "; ".join(f"group {group} off by ({float(errors[group][0]):+g}, "
                         f"{float(errors[group][1]):+g}) dbu" for group in off)
        raise AnalysisError(f"{gds}: {cell}: {text}, limit {LIMIT} dbu")
    return Result(cell, centre, errors, (ranked[0], errors[ranked[0]]))
