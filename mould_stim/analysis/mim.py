# ----------------------------------------------------------------------------
# analysis/mim.py    MiM array capacitance against plate area and perimeter
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from . import AnalysisError, centroid
from .log import printed
from .ring import read_cell

AGREEMENT = 0.15                # measured against the hand value, relative
CELL = "arr_mim_124"
GROUP = "c"                     # the array's largest group, four units
CORNER = "tt"


# ============================================================================
# Hand value
# ============================================================================

def plates(gds, group_map, group):
    """Area (um2) and perimeter (um) of every plate of one group, from the layout."""
    cell_name, kit, units, device = centroid.read_map(group_map)
    if device != "mim":
        raise AnalysisError(f"{group_map}: device {device}, not mim")
    layout, cell = read_cell(gds, cell_name)
    shapes = centroid.device_region(layout, cell, kit, "mim", f"{gds}: cell {cell_name}")
    boxes = [unit.box for unit in units if unit.group == group]
    if not boxes:
        raise AnalysisError(f"{group_map}: no unit of group {group}")
    dbu = layout.dbu
    found = []
    for box in boxes:
        held = (shapes & db.Region(box)).merged()
        if held.count() != 1:
            raise AnalysisError(f"{gds}: unit of group {group} at {box} holds "
                                f"{held.count()} plates, not one")
        plate = next(iter(held.each()))
        found.append((plate.area() * dbu ** 2, plate.perimeter() * dbu))
    return kit, found


def hand(kit, found):
    """fF of plates in parallel: the kit's area and fringe capacitance."""
    area = kit.rule("mim.density_ff_um2")
    fringe = kit.rule("mim.fringe_ff_um")
    return sum(area * plate_area + fringe * perimeter for plate_area, perimeter in found)


# ============================================================================
# Check
# ============================================================================

def check(log, gds, group_map, group=GROUP):
    """The bench's capacitance of one group against its hand value, within AGREEMENT."""
    kit, found = plates(gds, group_map, group)
    measured = printed(log, f"cap_{group}_ff")
    expected = hand(kit, found)
    ratio = measured / expected
    if abs(ratio - 1) > AGREEMENT:
        raise AnalysisError(f"{log}: group {group} measures {measured:.5g} fF against "
                            f"{expected:.5g} fF from its {len(found)} plates, a ratio of "
                            f"{ratio:.4g}, beyond {AGREEMENT:.0%}")
    return {"measured_ff": measured, "hand_ff": expected, "ratio": ratio,
            "plates": len(found), "area_um2": sum(item[0] for item in found),
            "perimeter_um": sum(item[1] for item in found)}


def config(root, kit_name):
    """The typical-corner run of the mim bench of a kit's prims sign-off."""
    root = Path(root)
    log = root / "build" / "signoff" / f"prims_{kit_name}" / "spec" / "mim" / CORNER / "run.log"
    folder = root / "build" / kit_name / "gds"
    return check(log, folder / f"{CELL}.gds", folder / f"{CELL}.map.json")
