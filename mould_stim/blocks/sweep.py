# ----------------------------------------------------------------------------
# blocks/sweep.py    device sweep cells of the primitive library
# ----------------------------------------------------------------------------

from .. import sizes
from ..route import Router
from . import Row

PORTS = ("D", "G", "S", "B")


def path(kit):
    return sizes.ROOT / "design" / kit.name / "sweep.toml"


def cell_name(part):
    role, size = part.split(".")
    return f"mos_{role}_{size}"


def parts(kit):
    """Cell name -> (role, size) for every device of the kit's sweep.

    A part with own = true is drawn by the project instead of the kit's
    PCell; its name starts with own_, and no other part's does.
    """
    found = {}
    for part, size in sizes.load(kit, path(kit)).items():
        role, label = part.split(".")
        if label.startswith("own_") != size["own"]:
            raise sizes.SizesError(f"{path(kit)}: {part} has own = "
                                   f"{str(size['own']).lower()}, so its name must "
                                   f"{'' if size['own'] else 'not '}start with own_")
        found[cell_name(part)] = (role, size)
    return found


def device_cell(layout, kit, name, role, size):
    cell = layout.create_cell(name)
    row = Row(layout, cell, kit)
    device = row.add(role, size)
    router = Router(layout, cell, kit)
    for net, points in (("B", device.b), ("S", device.s), ("D", device.d)):
        for point in points:
            router.add(net, point, "below")
    router.add("G", device.g[0], "above")
    router.route(row.region(below=5, above=3, sides=2), order=PORTS)
    router.label(PORTS)
    return cell
