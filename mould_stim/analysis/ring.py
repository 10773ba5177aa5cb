# ----------------------------------------------------------------------------
# analysis/ring.py    guard ring and dummy check of a built array
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import AnalysisError, centroid

# ring layer of each kit
LAYERS = {
    "sky130": {"ring": "tap"},
    "sg13g2": {"ring": "Activ"},
}


# ============================================================================
# Inputs
# ============================================================================

def read_map(path):
    """Cell, kit and (group, box) of every unit, read as the centroid check reads them."""
    cell, kit, units, device = centroid.read_map(path)
    if kit.name not in LAYERS:
        raise AnalysisError(f"{path}: no ring check for kit '{kit.name}'")
    return cell, kit, [(unit.group, unit.box) for unit in units], device


def read_cell(path, name):
    """The layout of a GDS and its cell of the name."""
    path = Path(path)
    if not path.is_file():
        raise AnalysisError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise AnalysisError(f"{path}: not a readable layout: {str(error)[:200]}") from None
    if not layout.has_cell(name):
        tops = ", ".join(cell.name for cell in layout.top_cells()) or "none"
        raise AnalysisError(f"{path}: no cell {name} (top cells: {tops})")
    return layout, layout.cell(name)


def region(layout, cell, kit, name):
    index = layout.find_layer(*kit.layer(name))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ============================================================================
# Checks
# ============================================================================

def check(gds, array_map):
    """Checks the guard ring and the dummies of a built array; returns a summary.

    The ring is every merged shape of the kit's ring layer (SKY130 tap,
    SG13G2 Activ) that does not lie wholly inside the union of the unit
    boxes, so a unit's own ties are left out. It must be one polygon with
    exactly one hole, and that hole must hold every unit box. Every dummy
    unit box must overlap a gate (poly AND diff, or GatPoly AND Activ).
    Anything else raises AnalysisError naming what was found.
    """
    name, kit, units, device = read_map(array_map)
    layout, cell = read_cell(gds, name)
    dbu = layout.dbu
    layers = LAYERS[kit.name]

    def um(box):
        return "(" + ", ".join(f"{value * dbu:g}" for value in
                               (box.left, box.bottom, box.right, box.top)) + ") um"

    # ring pieces outside the units
    area = db.Region([box for _, box in units]).merged()
    shapes = region(layout, cell, kit, layers["ring"])
    ring = shapes - shapes.inside(area)
    label = f"{layers['ring']} {kit.layer(layers['ring'])[0]}/{kit.layer(layers['ring'])[1]}"
    pieces = list(ring.each())
    if not pieces:
        raise AnalysisError(f"{name}: no ring, no {label} outside the unit boxes")
    loops = [piece for piece in pieces if piece.holes() > 0]
    if not loops:
        ends = ", ".join(um(piece.bbox()) for piece in pieces[:3])
        raise AnalysisError(f"{name}: the ring on {label} is open: {len(pieces)} piece(s) "
                            f"with no hole, at {ends}")
    if len(loops) > 1:
        places = ", ".join(um(piece.bbox()) for piece in loops[:3])
        raise AnalysisError(f"{name}: {len(loops)} loops on {label}, not one, at {places}")
    loop = loops[0]
    if loop.holes() > 1:
        raise AnalysisError(f"{name}: the ring on {label} at {um(loop.bbox())} has "
                            f"{loop.holes()} holes, not one")
    if len(pieces) > 1:
        strays = ", ".join(um(piece.bbox()) for piece in pieces if piece is not loop)
        raise AnalysisError(f"{name}: {len(pieces) - 1} piece(s) on {label} outside the "
                            f"ring and the units, at {strays}")
    hole = db.Region(db.Polygon(list(loop.each_point_hole(0))))
    for index, (group, box) in enumerate(units):
        if not (db.Region(box) - hole).is_empty():
            raise AnalysisError(f"{name}: unit {index} ({group}) at {um(box)} lies outside "
                                f"the ring's hole {um(hole.bbox())}")

    # a device in every dummy
    what = "gate" if device == "mos" else "plate"
    names = " AND ".join(centroid.DEVICES[device][kit.name])
    try:
        devices = centroid.device_region(layout, cell, kit, device, name)
    except AnalysisError:
        devices = db.Region()
    dummies = [(index, box) for index, (group, box) in enumerate(units) if group == "dummy"]
    empty = [(index, box) for index, box in dummies if (devices & db.Region(box)).is_empty()]
    if empty:
        places = ", ".join(f"unit {index} at {um(box)}" for index, box in empty[:3])
        raise AnalysisError(f"{name}: {len(empty)} of {len(dummies)} dummy positions hold no "
                            f"{what} ({names}): {places}")

    return {"cell": name, "kit": kit.name, "units": len(units), "dummies": len(dummies),
            "ring_outer_um": [value * dbu for value in
                              (loop.bbox().left, loop.bbox().bottom,
                               loop.bbox().right, loop.bbox().top)],
            "ring_hole_um": [value * dbu for value in
                             (hole.bbox().left, hole.bbox().bottom,
                              hole.bbox().right, hole.bbox().top)]}


# ============================================================================
# Command
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mould_stim.analysis.ring")
    parser.add_argument("gds")
    parser.add_argument("map")
    args = parser.parse_args(argv)
    try:
        found = check(args.gds, args.map)
    except AnalysisError as error:
        print(f"ring: {error}", file=sys.stderr)
        return 1
    print(f"ring {found['cell']}: one closed loop around all {found['units']} units, "
          f"{found['dummies']} dummies each hold a gate")
    return 0


if __name__ == "__main__":
    sys.exit(main())
