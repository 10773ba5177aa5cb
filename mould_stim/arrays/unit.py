# ----------------------------------------------------------------------------
# arrays/unit.py    common-centroid unit arrays in a guard ring
# ----------------------------------------------------------------------------

import json
from collections.abc import Mapping
from fractions import Fraction
from numbers import Integral
from pathlib import Path

import klayout.db as db

from .. import kits
from ..analysis.centroid import GATES, moments
from ..blocks import Placed
from ..devices.guard import guard_ring
from ..devices.mos import mos
from ..route import Router, region
from . import centroid

DUMMY = "dummy"                 # group of a dummy unit in the map
BODY = "B"                      # body net of every unit, dummy and the ring
TERMINALS = ("d", "g", "s")     # keys of a group's nets
KITS = ("sky130", "sg13g2")

# guard ring of each role
VARIANTS = {
    "nfet_lv": "nmos",
    "pfet_lv": "pmos",
    "nfet_hv": "nmos_hv",
    "pfet_hv": "pmos_hv",
}

# cells of the primitive library
UNIT = {"w": 1.0, "l": 0.5, "nf": 1}
CELLS = {
    "arr_nfet_lv_1x4":     ("nfet_lv", UNIT, {"a": 1, "b": 4}),
    "arr_nfet_lv_4groups": ("nfet_lv", UNIT, {"a": 1, "b": 2, "c": 4, "d": 8}),
    "arr_nfet_lv_pair":    ("nfet_lv", UNIT, {"a": 2, "b": 2}),
    "arr_pfet_lv_pair":    ("pfet_lv", UNIT, {"a": 2, "b": 2}),
}


# ============================================================================
# Arguments
# ============================================================================

def kit_of(kit):
    """A kit given as a Kit or a name, refused unless arrays are drawn on it."""
    if isinstance(kit, str):
        try:
            kit = kits.get(kit)
        except kits.KitError as error:
            raise ValueError(f"unit array: {error}") from None
    if getattr(kit, "name", None) not in KITS:
        name = getattr(kit, "name", kit)
        raise ValueError(f"unit array: no arrays for kit '{name}' (kits: {', '.join(KITS)})")
    return kit


def check_groups(groups):
    """The group names and unit counts, each name able to form a port name."""
    if not isinstance(groups, Mapping) or not groups:
        raise ValueError(f"unit array: groups must be a non-empty mapping of group name "
                         f"to unit count, not {groups!r}")
    seen = {}
    for group, count in groups.items():
        if not isinstance(group, str) or not group.isalnum() or not group.isascii():
            raise ValueError(f"unit array: group name {group!r} is not letters and digits")
        if group.lower() == DUMMY:
            raise ValueError(f"unit array: '{group}' is the map's name of a dummy")
        if group.upper() in seen:
            raise ValueError(f"unit array: groups '{seen[group.upper()]}' and '{group}' "
                             f"give the same port names")
        seen[group.upper()] = group
        if isinstance(count, bool) or not isinstance(count, Integral) or count < 1:
            raise ValueError(f"unit array: group '{group}' has {count!r} units, not a "
                             f"whole number of at least 1")
    return list(groups), [int(count) for count in groups.values()]


def ports(groups):
    """Port names in schematic order: D, G and S of each group, then B."""
    names = []
    for group in groups:
        names += [f"{terminal}{group.upper()}" for terminal in "DGS"]
    return names + [BODY]


def default_nets(groups):
    """Each group's own ports: DA, GA and SA for group a."""
    return {group: {terminal: f"{terminal.upper()}{group.upper()}" for terminal in TERMINALS}
            for group in groups}


def check_nets(groups, nets):
    """The net of each group's d, g and s, every group given and every name a net."""
    if not isinstance(nets, Mapping):
        raise ValueError(f"unit array: nets must map each group to its d, g and s nets, "
                         f"not {nets!r}")
    if set(nets) != set(groups):
        raise ValueError(f"unit array: nets name groups {sorted(nets)}, the array has "
                         f"{sorted(groups)}")
    seen = {BODY.upper(): BODY}
    checked = {}
    for group in groups:
        terminals = nets[group]
        if not isinstance(terminals, Mapping):
            raise ValueError(f"unit array: nets of group '{group}' must map d, g and s to "
                             f"nets, not {terminals!r}")
        unknown = sorted(str(key) for key in terminals if key not in TERMINALS)
        if unknown:
            raise ValueError(f"unit array: group '{group}' has unknown terminal "
                             f"{', '.join(unknown)} (terminals: {', '.join(TERMINALS)})")
        missing = [key for key in TERMINALS if key not in terminals]
        if missing:
            raise ValueError(f"unit array: group '{group}' gives no net for "
                             f"{', '.join(missing)}")
        for terminal in TERMINALS:
            item = terminals[terminal]
            if (not isinstance(item, str) or not item.isascii() or not item[:1].isalpha()
                    or not item.replace("_", "").isalnum()):
                raise ValueError(f"unit array: net {item!r} of group '{group}' is not a "
                                 f"letter then letters, digits and underscores")
            if seen.setdefault(item.upper(), item) != item:
                raise ValueError(f"unit array: nets '{seen[item.upper()]}' and '{item}' "
                                 f"differ only in case")
        checked[group] = {terminal: terminals[terminal] for terminal in TERMINALS}
    return checked


def net_order(nets):
    """Every net once, in the order of the groups' d, g and s, then B."""
    order = []
    for terminals in nets.values():
        for terminal in TERMINALS:
            if terminals[terminal] not in order and terminals[terminal] != BODY:
                order.append(terminals[terminal])
    return order + [BODY]


def check_ports(nets, labelled):
    """The labelled nets, in port order, each a net of the array."""
    order = net_order(nets)
    if labelled is None:
        return order
    labelled = list(labelled) if isinstance(labelled, (list, tuple)) else None
    if not labelled:
        raise ValueError("unit array: ports must be a non-empty list of nets")
    unknown = [item for item in labelled if item not in order]
    if unknown:
        raise ValueError(f"unit array: ports {unknown} are no nets of the array "
                         f"(nets: {', '.join(order)})")
    if len(set(labelled)) != len(labelled):
        raise ValueError(f"unit array: ports {labelled} name a net twice")
    return labelled


def layout_grid(pattern):
    """The pattern's grid inside a full ring of dummies, row 0 at the bottom."""
    rows, columns = pattern.rows + 2, pattern.columns + 2
    grid = [[centroid.DUMMY] * columns for _ in range(rows)]
    for row, line in enumerate(pattern.grid):
        for column, label in enumerate(line):
            grid[row + 1][column + 1] = label
    return grid


# ============================================================================
# Array
# ============================================================================

def array(layout, kit, name, role, size, groups, nets=None, ports=None):
    """A common-centroid array of one device size in a guard ring; returns the cell and its map.

    groups maps each group name to its unit count, in port order. The units
    lie on the grid of centroid.pattern, inside a full ring of dummy units,
    all in one orientation. By default each group's D, G and S are ports
    (DA, GA, SA for group a). nets maps each group instead to the nets of
    its d, g and s ({"a": {"d": "IN", "g": "IN", "s": "S"}}), and ports
    lists the nets labelled as ports, in order (default: every net, then
    B). Every dummy terminal, every body and the guard ring are on B. size
    holds w and l in um and nf. The map holds each unit's group ("dummy"
    for a dummy) and a box round its device cell centred on its gates, in
    database units of the returned cell.
    """
    kit = kit_of(kit)
    if role not in VARIANTS:
        raise ValueError(f"unit array: no role '{role}' (roles: {', '.join(VARIANTS)})")
    names, counts = check_groups(groups)
    nets = check_nets(names, default_nets(names) if nets is None else nets)
    labelled = check_ports(nets, ports)
    pattern = centroid.pattern(counts)
    grid = layout_grid(pattern)

    # one device cell, placed at every position
    try:
        w, l, nf = size["w"], size["l"], size.get("nf", 1)
    except (KeyError, TypeError, AttributeError):
        raise ValueError(f"unit array: size {size!r} does not hold w and l") from None
    device = mos(layout, kit, role, w, l, nf, name=f"{name}_unit")
    cell = layout.create_cell(name)
    router = Router(layout, cell, kit)
    stack = router.stack
    pitch = stack.pitch * kit.dbu
    box = device.cell.bbox()
    to = kit.to_dbu
    pitch_x = box.width() + to(kit.rule("row.gap"))

    # nets of each row's sides, for the room between rows
    def net(terminal, label):
        return BODY if label == centroid.DUMMY else nets[names[label]][terminal]

    below, above = [], []
    for line in grid:
        found = [label for label in range(len(names)) if label in line]
        below.append(once([BODY] + [net(terminal, label) for label in found
                                    for terminal in "ds"]))
        above.append(once([BODY] + [net("g", label) for label in found]))
    channels = max(map(len, below)) + max(map(len, above))
    height = box.height() * kit.dbu
    pitch_y = to(height + (channels + 1) * pitch)

    # placement
    units = []
    around = centred(layout, kit, device.cell)
    for row, line in enumerate(grid):
        for column, label in enumerate(line):
            shift = db.Vector(column * pitch_x - box.left, row * pitch_y - box.bottom)
            cell.insert(db.CellInstArray(device.cell.cell_index(), db.Trans(shift)))
            unit = Placed(device, shift)
            for terminal in "ds":
                for point in getattr(unit, terminal):
                    router.add(net(terminal, label), point, "below")
            for point in unit.b:
                router.add(BODY, point, "below")
            for point in unit.g:
                router.add(net("g", label), point, "above")
            edge = around.moved(shift)
            units.append({"group": DUMMY if label == centroid.DUMMY else names[label],
                          "box": [edge.left, edge.bottom, edge.right, edge.top]})

    # tracks round the units, inside the guard ring
    spanning = [item for item in net_order(nets)
                if sum(item in channel for channel in below + above) > 1]
    placed = cell.bbox().to_dtype(kit.dbu)
    area = region(kit, (placed.left, placed.bottom, placed.right, placed.top),
                  below=len(below[0]) + 2, above=len(above[-1]) + 2,
                  sides=len(spanning) + 2)
    ring_around(layout, kit, cell, router, units, area, VARIANTS[role], BODY)

    router.route(area, order=net_order(nets))
    router.label(labelled)
    return cell, {"cell": name, "kit": kit.name, "units": units}


def ring_around(layout, kit, cell, router, units, area, variant, net):
    """A guard ring round the unit boxes and the routing region, its bottom a pin of net.

    The ring's inner box clears every track of the region by a wire's reach
    and the routing metals' widest spacing.
    """
    stack = router.stack
    reach = max(stack.v_reach, stack.h_reach, stack.v_width // 2, stack.h_width // 2,
                stack.lower_size) * kit.dbu
    clear = reach + max(kit.rule(f"{metal}.space") for metal in kit.metals[:3])
    edges = cell.bbox()
    for unit in units:
        edges += db.Box(*unit["box"])
    edges = edges.to_dtype(kit.dbu)
    inner = (min(edges.left, area[0] - clear), min(edges.bottom, area[1] - clear),
             max(edges.right, area[2] + clear), max(edges.top, area[3] + clear))
    ring = guard_ring(layout, kit, variant, tuple(kit.snap(value) for value in inner),
                      name=f"{cell.name}_ring")
    cell.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    router.add(net, ring.access["bottom"], "above")
    return ring


def once(items):
    """The items in order, each kept at its first place."""
    return list(dict.fromkeys(items))


def centred(layout, kit, cell):
    """The device cell's bounding box, widened to centre it on the gate area's centroid.

    The centroid check measures every group against the centre of all unit
    boxes, so a unit box must be centred on its own gates, and the tie on
    the left puts them off the cell's centre.
    """
    regions = [db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name))))
               for name in GATES[kit.name]]
    area, first_x, first_y = 0, 0, 0
    for polygon in (regions[0] & regions[1]).each():
        twice_area, moment_x, moment_y = moments(polygon)
        area, first_x, first_y = area + twice_area, first_x + moment_x, first_y + moment_y
    if not area:
        raise ValueError(f"unit array: device cell {cell.name} holds no gate")
    box = cell.bbox()
    twice_x = round(Fraction(2 * first_x, 3 * area))
    twice_y = round(Fraction(2 * first_y, 3 * area))
    left = min(box.left, twice_x - box.right)
    bottom = min(box.bottom, twice_y - box.top)
    return db.Box(left, bottom, twice_x - left, twice_y - bottom)


# ============================================================================
# Library cells
# ============================================================================

def library_cell(layout, kit, name):
    role, size, groups = CELLS[name]
    return array(layout, kit, name, role, size, groups)


def write_map(found, path):
    path = Path(path)
    path.write_text(json.dumps(found, indent=1) + "\n")
    return path
