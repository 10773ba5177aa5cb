# ----------------------------------------------------------------------------
# build.py    writes every layout and netlist of a kit
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import kits, netlist, route, sizes
from .arrays import mim, primitives, unit
from .blocks import dac, routing, sweep

BLOCKS = {**dac.CELLS}


def new_layout(kit):
    layout = db.Layout()
    layout.dbu = kit.dbu
    if kit.name == "sg13g2":
        from .devices.sg13 import load_library
        load_library()
        layout.technology_name = kit.technology
    return layout


def layouts(kit, folder, cells=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = sizes.load(kit)
    devices = sweep.parts(kit)
    written = []
    for name in cells or [*BLOCKS, *devices, *unit.CELLS, *primitives.CELLS, *routing.CELLS,
                          *mim.CELLS, *mim.UNITS.get(kit.name, {})]:
        layout = new_layout(kit)
        route.taken()
        found = None
        if name in BLOCKS:
            top = BLOCKS[name](layout, kit, parts)
        elif name in unit.CELLS:
            top, found = unit.library_cell(layout, kit, name)
        elif name in primitives.CELLS:
            top, found = primitives.library_cell(layout, kit, name)
        elif name in routing.CELLS:
            top = routing.CELLS[name](layout, kit)
        elif name in mim.CELLS:
            top, found = mim.library_cell(layout, kit, name)
        elif name in mim.UNITS.get(kit.name, {}):
            top = mim.unit_cell(layout, kit, name)
        else:
            top = sweep.device_cell(layout, kit, name, *devices[name])
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        options.add_cell(top.cell_index())
        target = folder / f"{name}.gds"
        layout.write(str(target), options)
        written.append(target)

        # group map of an array, read by the centroid and ring checks
        if found:
            written.append(unit.write_map(found, folder / f"{name}.map.json"))

        # routed net list, read by the shield check
        routers = [router for router in route.taken() if router.cell.name == name]
        if len(routers) > 1:
            raise route.RouteError(f"{name}: routed {len(routers)} times")
        if routers:
            written.append(routers[0].write(folder / f"{name}.route.json"))
    return written


def capacitors(kit):
    """Unit size and groups of every MiM array of the kit, groups None for a lone unit."""
    found = {name: (mim.library_size(kit, name), groups)
             for name, (_, groups) in mim.CELLS.items()}
    for name, (w, l, _) in mim.UNITS.get(kit.name, {}).items():
        found[name] = ({"w": w, "l": l}, None)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mould_stim.build")
    parser.add_argument("kit")
    parser.add_argument("--gds", help="folder for the layouts")
    parser.add_argument("--spice", help="folder for the schematic netlists")
    parser.add_argument("--cdl", help="folder for the CDL views of the kit's LVS deck")
    args = parser.parse_args(argv)
    try:
        kit = kits.get(args.kit)
    except kits.KitError as error:
        print(f"build: {error}", file=sys.stderr)
        return 2
    if args.gds:
        for path in layouts(kit, args.gds):
            print(f"wrote {path}")
    if args.spice:
        for path in netlist.write(kit, args.spice, sweep.parts(kit), unit.CELLS,
                                  primitives.CELLS, routing.CELLS, capacitors(kit)):
            print(f"wrote {path}")
    if args.cdl:
        for path in netlist.write_cdl(kit, args.cdl, sweep.parts(kit), unit.CELLS,
                                      primitives.CELLS, routing.CELLS, capacitors(kit)):
            print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
