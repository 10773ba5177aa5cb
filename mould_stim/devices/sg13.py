# ----------------------------------------------------------------------------
# devices/sg13.py    SG13_dev MOSFETs and cmim, with own ties and straps
# ----------------------------------------------------------------------------

import math
import os
import sys

import klayout.db as db

from . import Access, Device
from ..geometry import Painter, um

LIBRARY = "SG13_dev"
PCELLS = {"nfet_lv": "nmos", "pfet_lv": "pmos", "nfet_hv": "nmosHV", "pfet_hv": "pmosHV"}
STRAP = 0.20                    # height of the drain strap, um

_library = None


class LibraryError(RuntimeError):
    pass


# ============================================================================
# Library
# ============================================================================

def load_library():
    """Register the kit's SG13_dev PCell library once and return it."""
    global _library
    if _library is not None:
        return _library

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LibraryError(
            "PDK_ROOT is not set; SG13_dev is read from "
            "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/python")
    klayout_dir = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout")
    paths = [os.path.join(klayout_dir, "python"),
             os.path.join(klayout_dir, "python", "pycell4klayout-api",
                          "source", "python")]
    if not os.path.isdir(os.path.join(paths[0], "sg13g2_pycell_lib")):
        raise LibraryError(
            f"no sg13g2_pycell_lib under {paths[0]} "
            f"(PDK_ROOT={root}); the ihp-sg13g2 KLayout library is missing")

    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        for path in reversed(paths):
            if path not in sys.path:
                sys.path.insert(0, path)
        try:
            import pya  # noqa: F401
            import sg13g2_pycell_lib  # noqa: F401
        except ImportError as error:
            raise LibraryError(
                f"the ihp-sg13g2 PCell library at {paths[0]} "
                f"does not import: {error}") from error
        library = db.Library.library_by_name(LIBRARY)
        if library is None:
            raise LibraryError(f"sg13g2_pycell_lib registered no {LIBRARY}")
    _library = library
    return library


# ============================================================================
# Size checks
# ============================================================================

def on_grid(value, step):
    steps = value / step
    return abs(steps - round(steps)) < 1e-6


def check_size(kit, role, w, l, nf):
    """Refuse sizes that the PCell would draw broken or the rules forbid."""
    if role not in PCELLS:
        raise ValueError(f"no SG13_dev MOSFET for role '{role}' "
                         f"(roles: {', '.join(PCELLS)})")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise ValueError(f"nf must be a positive integer, not {nf!r}")
    finger = w / nf
    if finger < kit.rule(f"{role}.wmin") - 1e-9:
        raise ValueError(f"finger width {finger:g} um is under "
                         f"{kit.rule(f'{role}.wmin')} um")
    if l < kit.rule(f"{role}.lmin") - 1e-9:
        raise ValueError(f"l = {l:g} um is under {kit.rule(f'{role}.lmin')} um")
    if not on_grid(finger, kit.grid) or not on_grid(l, kit.grid):
        raise ValueError(f"finger width {finger:g} um and l {l:g} um must lie "
                         f"on the {kit.grid} um grid")

    # PCell draws no contacts here
    contact = kit.rule("Cnt.size") + 2 * kit.rule("Cnt.activ_enclosure")
    if finger < contact - 1e-9 and not on_grid(finger, 2 * kit.grid):
        raise ValueError(f"finger width {finger:g} um: under {contact:g} um it "
                         f"must be a multiple of {2 * kit.grid * 1000:g} nm, "
                         f"else SG13_dev draws it without contacts")

    # latch-up reach of the one tie
    if finger < contact - 1e-9:
        gap = kit.rule("Cnt.activ_enclosure") + kit.rule("Gat.activ_space")
    else:
        gap = kit.rule("Cnt.gate_space")
    span = contact + nf * (kit.rule("Cnt.size") + 2 * gap + l)
    reach = span + kit.rule("Act.space")
    if reach > kit.rule("LU.tie_distance"):
        raise ValueError(f"device is {span:g} um long; its far end would lie "
                         f"{reach:g} um from the tie (LU.a, LU.b)")


def spice(value):
    """A length in um as a PCell parameter string."""
    return f"{round(value, 4):g}u"


# ============================================================================
# Device
# ============================================================================

def pcell_mos(layout, kit, role, w, l, nf=1, name=None):
    """One SG13_dev MOSFET with our own body tie and gate strap in a new cell; returns a Device.

    The PCell (nmos or pmos of SG13_dev) is an instance at the origin of
    the device cell, so the Activ of the channel starts at x = 0.  Around
    it are drawn:

      - a gate strap above: GatPoly across every finger, Cont, Metal1
      - for nf > 1, a drain strap below: Metal1, joined to every drain strip
      - for nf > 1, a source strap: Via1 on every source strip, Metal2 over
        the diffusion, between the drain and gate straps
      - a body tie along the left side: Activ with pSD (NMOS), or Activ
        without pSD in an NWell drawn over the whole device (PMOS)
      - for the HV kinds, ThickGateOx over the tie as well as the channel

    Device.terminals holds klayout.db.Box in database units, in the
    device cell's coordinates:

      d       Metal1 drain strap (nf > 1), then the drain strips
      g       Metal1 gate strap
      s       Metal1 source strips, leftmost first
      s_met2  Metal2 source strap (nf > 1, else empty)
      b       Metal1 over the body tie

    Bad roles and sizes raise ValueError.
    """
    if kit.pdk != "ihp-sg13g2":
        raise ValueError(f"SG13_dev devices need the ihp-sg13g2 kit, not {kit.name}")
    check_size(kit, role, w, l, nf)
    if abs(layout.dbu - kit.dbu) > 1e-12:
        raise ValueError(f"layout dbu {layout.dbu} differs from the kit's {kit.dbu}")
    if name is None:
        base = f"{PCELLS[role]}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")
        name = layout.unique_cell_name(base)
    elif layout.has_cell(name):
        raise ValueError(f"cell {name} exists already")
    load_library()

    # PCell variant
    layout.technology_name = kit.technology
    pcell = layout.create_cell(PCELLS[role], LIBRARY, {
        "w": spice(w), "l": spice(l), "ng": str(nf)})
    if pcell is None:
        raise RuntimeError(f"{LIBRARY} has no PCell {PCELLS[role]}")
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    paint = Painter(layout, cell, kit)
    rule = kit.rule

    # what the PCell drew
    def merged(layer_name):
        region = db.Region(pcell.begin_shapes_rec(paint.index(layer_name)))
        boxes = [um(polygon.bbox(), kit) for polygon in region.merged().each()]
        return sorted(boxes)

    activ = merged("Activ")
    gates = merged("GatPoly")
    strips = merged("Metal1")
    contacts = db.Region(pcell.begin_shapes_rec(paint.index("Cont")))
    if len(gates) != nf or len(strips) != nf + 1:
        raise RuntimeError(f"{LIBRARY} {PCELLS[role]} drew {len(gates)} gates "
                           f"and {len(strips)} strips for nf = {nf}")
    for strip in strips:
        box = db.Box(*(kit.to_dbu(value) for value in strip))
        if contacts.interacting(db.Region(box)).is_empty():
            raise RuntimeError(f"{LIBRARY} {PCELLS[role]} drew a strip "
                               f"without contacts at {strip}")
    left = min(box[0] for box in activ)
    bottom = min(box[1] for box in activ)
    right = max(box[2] for box in activ)
    top = max(box[3] for box in activ)
    sources = strips[0::2]
    drains = strips[1::2]

    # Via1 pads on the sources, tall enough for M1.d on a short strip
    via = rule("Via1.size")
    pad_width = via + 2 * rule("Via1.enc_below_end")
    pad_height = max(via + 2 * rule("Via1.enc_below"), rule("Metal1.area") / pad_width)
    pad_height = math.ceil(pad_height / (2 * kit.grid) - 1e-6) * 2 * kit.grid
    middle = kit.snap((min(strip[1] for strip in strips)
                       + max(strip[3] for strip in strips)) / 2)
    strip_bottom = min(min(strip[1] for strip in strips), middle - pad_height / 2)
    strip_top = max(max(strip[3] for strip in strips), middle + pad_height / 2)

    # gate strap
    cut = rule("Cnt.size")
    cut_bottom = kit.snap_up(max(top + rule("Cnt.gate_activ_space"),
                               top + rule("Gat.activ_space") + rule("Cnt.gate_enclosure"),
                               strip_top + rule("Metal1.space")))
    if nf == 1:
        # room for router stubs on Metal2 to the strips below and the strap above
        stub_end = via + 2 * rule("Via1.enc_below_end")
        cut_bottom = kit.snap_up(max(cut_bottom, strip_bottom + stub_end
                                   + rule("Metal2.space") + rule("Via1.enc_above_end")))
    poly_bottom = cut_bottom - rule("Cnt.gate_enclosure")
    poly_top = cut_bottom + cut + rule("Cnt.gate_enclosure")
    paint.box("GatPoly", left, poly_bottom, right, poly_top)
    for gate in gates:
        if gate[3] < poly_bottom:
            paint.box("GatPoly", gate[0], gate[3], gate[2], poly_bottom)
    paint.cuts("Cont", left, poly_bottom, right, poly_top, cut,
                rule("Cnt.space"), rule("Cnt.gate_enclosure"))
    gate_strap = paint.box("Metal1", left, cut_bottom, right, cut_bottom + cut)

    # one finger: the router reaches both strips directly
    if nf == 1:
        drain_bottom = kit.snap(min(strip[1] for strip in strips))
        drain_strap = source_strap = None
        for strip in strips:
            if (strip[2] - strip[0]) * (strip[3] - strip[1]) < rule("Metal1.area"):
                centre = (strip[0] + strip[2]) / 2
                paint.box("Metal1", centre - pad_width / 2, middle - pad_height / 2,
                          centre + pad_width / 2, middle + pad_height / 2)

    # drain strap, Metal1 below
    else:
        drain_top = kit.snap(strip_bottom - rule("Metal1.space"))
        drain_bottom = drain_top - STRAP
        drain_strap = paint.box("Metal1", left, drain_bottom, right, drain_top)
        for drain in drains:
            paint.box("Metal1", drain[0], drain_bottom, drain[2], drain[1])

    # source strap, Via1 and Metal2 over the diffusion
    via_bottom = middle - via / 2
    via_lefts = []
    for source in sources if nf > 1 else []:
        via_left = kit.snap((source[0] + source[2]) / 2 - via / 2)
        via_lefts.append(via_left)
        paint.box("Via1", via_left, via_bottom, via_left + via, via_bottom + via)
        paint.box("Metal1", via_left + via / 2 - pad_width / 2,
                  middle - pad_height / 2,
                  via_left + via / 2 + pad_width / 2,
                  middle + pad_height / 2)
    if nf > 1:
        source_strap = paint.box(
            "Metal2",
            min(left, via_lefts[0] - rule("Via1.enc_above_end")),
            via_bottom - rule("Via1.enc_above_end"),
            max(right, via_lefts[-1] + via + rule("Via1.enc_above_end")),
            via_bottom + via + rule("Via1.enc_above_end"))

    # body tie on the left
    enclosure = rule("Cnt.activ_enclosure")
    if role.startswith("nfet"):
        implant_gap = rule("pSD.nactiv_space") + rule("pSD.enclosure")
    else:
        implant_gap = rule("pSD.nwell_enclosure") + rule("pSD.nwell_nactiv_space")
    tie_right = left - max(rule("Act.space"), implant_gap)
    tie_left = tie_right - cut - 2 * enclosure
    tie_bottom = drain_bottom
    tie_top = cut_bottom + cut
    paint.box("Activ", tie_left, tie_bottom, tie_right, tie_top)
    paint.cuts("Cont", tie_left, tie_bottom, tie_right, tie_top, cut,
                rule("Cnt.space"), enclosure)
    tie_strap = paint.box("Metal1", tie_left + enclosure, tie_bottom,
                          tie_right - enclosure, tie_top)
    if role.startswith("nfet"):
        implant = rule("pSD.enclosure")
        paint.box("pSD", tie_left - implant, tie_bottom - implant,
                  tie_right + implant, tie_top + implant)
    else:
        thick = role.endswith("_hv")
        well = rule("NW.hv_tie_enclosure" if thick else "NW.tie_enclosure")
        channel = rule("NW.hv_pactiv_enclosure" if thick else "NW.pactiv_enclosure")
        paint.box("NWell", tie_left - well,
                  min(tie_bottom - well, bottom - channel),
                  right + channel,
                  max(tie_top + well, top + channel))

    # thick oxide over the tie as well as the channel
    if role.endswith("_hv"):
        extension = rule("TGO.activ_extension")
        paint.box("ThickGateOx", tie_left - extension,
                  min(tie_bottom, bottom) - extension,
                  right + extension, max(tie_top, top) + extension)

    def boxes(found):
        return [db.Box(*(kit.to_dbu(value) for value in box)) for box in found]

    straps = [box for box in (drain_strap,) if box is not None]
    terminals = {
        "d": straps + boxes(drains),
        "g": [gate_strap],
        "s": boxes(sources),
        "s_met2": [source_strap] if source_strap else [],
        "b": [tie_strap],
    }
    access = {
        "g": Access(gate_strap, "Metal1"),
        "b": Access(tie_strap, "Metal1"),
    }
    if nf == 1:
        access["d"] = Access(terminals["d"][0], "Metal1")
        access["s"] = Access(terminals["s"][0], "Metal1")
    else:
        access["d"] = Access(drain_strap, "Metal1", "right")
        access["s"] = Access(source_strap, "Metal2", "left")
    return Device(cell=cell, role=role, model=kit.model(role), w=w, l=l,
                  nf=nf, terminals=terminals, access=access)


# ============================================================================
# MiM capacitor
# ============================================================================

def pcell_mim(layout, kit, w, l, name):
    """The SG13_dev cmim of plate w x l um in a new cell; returns a Capacitor.

    The PCell is an instance at the origin of the new cell, so its MIM box
    runs from (0, 0) to (w, l). Both plates come down to Metal2 strips at
    the foot of the cell as in the own drawn capacitor.
    """
    from .mim import Capacitor
    from .mim_sg13g2 import bring_down, check_area

    if kit.pdk != "ihp-sg13g2":
        raise ValueError(f"SG13_dev devices need the ihp-sg13g2 kit, not {kit.name}")
    check_area(kit, w, l)
    if abs(layout.dbu - kit.dbu) > 1e-12:
        raise ValueError(f"layout dbu {layout.dbu} differs from the kit's {kit.dbu}")
    if layout.has_cell(name):
        raise ValueError(f"cell {name} exists already")
    load_library()

    # PCell variant
    layout.technology_name = kit.technology
    pcell = layout.create_cell("cmim", LIBRARY, {"w": spice(w), "l": spice(l)})
    if pcell is None:
        raise RuntimeError(f"{LIBRARY} has no PCell cmim")
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(pcell.cell_index(), db.Trans()))
    paint = Painter(layout, cell, kit)

    # what the PCell drew
    def extent(layer_name):
        region = db.Region(pcell.begin_shapes_rec(paint.index(layer_name))).merged()
        if region.count() != 1:
            raise RuntimeError(f"{LIBRARY} cmim drew {region.count()} shapes on {layer_name}")
        return region.bbox()

    plate = extent("MIM")
    if plate != db.Box(0, 0, kit.to_dbu(w), kit.to_dbu(l)):
        raise RuntimeError(f"{LIBRARY} cmim drew its MIM at {um(plate, kit)} for "
                           f"w = {w:g} um, l = {l:g} um")
    access = bring_down(paint, um(plate, kit), um(extent("Metal5"), kit),
                        um(extent("TopMetal1"), kit))
    return Capacitor(cell=cell, model=kit.model("mim"), w=kit.snap(w), l=kit.snap(l),
                     plate=plate, access=access)
