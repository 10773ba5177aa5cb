# ----------------------------------------------------------------------------
# devices/mim_sg13g2.py    own drawn SG13G2 MiM unit capacitor
# ----------------------------------------------------------------------------

from . import Access
from .mim import Capacitor, check_size
from ..geometry import Painter, um

STRIP = 0.80                    # height of each Metal2 access strip, um
APART = 1.50                    # space between the two access strips, um


# ============================================================================
# Capacitor
# ============================================================================

def draw(layout, kit, w, l, name):
    """An own drawn cap_cmim of plate w x l um in a new cell; returns a Capacitor.

    The MIM box lies at the origin, w along x and l along y, over its Metal5
    bottom plate. TopMetal1 contacts it through a Vmim array as SG13_dev
    cmim draws one. bring_down() takes both plates to Metal2 below.

    Sizes out of range or off the grid raise ValueError, and so does
    1.14 x 1.14, whose area is under the 1.3 um2 of MIM.f.
    """
    if kit.pdk != "ihp-sg13g2":
        raise ValueError(f"drawn SG13G2 MiM capacitors need the ihp-sg13g2 kit, not {kit.name}")
    check_area(kit, w, l)
    w, l = kit.snap(w), kit.snap(l)
    if abs(layout.dbu - kit.dbu) > 1e-12:
        raise ValueError(f"layout dbu {layout.dbu} differs from the kit's {kit.dbu}")
    if layout.has_cell(name):
        raise ValueError(f"cell {name} exists already")

    cell = layout.create_cell(name)
    paint = Painter(layout, cell, kit)
    rule = kit.rule

    # dielectric and bottom plate
    plate = paint.box("MIM", 0, 0, w, l)
    enclosure = rule("MIM.metal5_enclosure")
    bottom = paint.box("Metal5", -enclosure, -enclosure, w + enclosure, l + enclosure)

    # top plate contacts
    paint.cuts("Vmim", 0, 0, w, l, rule("Vmim.size"), rule("Vmim.space"),
               rule("MIM.via_enclosure"))
    overhang = rule("Vmim.topmetal1_enclosure") - rule("MIM.via_enclosure")
    top = widened(kit, (-overhang, -overhang, w + overhang, l + overhang),
                  rule("TopMetal1.width"))
    paint.box("TopMetal1", *top)

    access = bring_down(paint, um(plate, kit), um(bottom, kit), top)
    return Capacitor(cell=cell, model=kit.model("mim"), w=w, l=l, plate=plate,
                     access=access)


# ============================================================================
# Size check
# ============================================================================

def check_area(kit, w, l):
    """check_size of the shared API, then the plate area of MIM.f."""
    check_size(kit, w, l)
    if w * l < kit.rule("MIM.area") - 1e-9:
        raise ValueError(f"mim: a plate of {w:g} x {l:g} um is under the minimum area of "
                         f"{kit.rule('MIM.area'):g} um2 (MIM.f)")


# ============================================================================
# Access
# ============================================================================

def bring_down(paint, plate, bottom, top):
    """Both plates down to Metal2 strips at the foot of the cell; the access dict.

    plate is the MIM box, bottom the Metal5 bottom plate and top the
    TopMetal1 over the plate, as (left, bottom, right, top) in um. TopMetal1
    is widened where it is narrower than TM1.a. The bottom plate goes down
    at its left end through Via4, Via3 and Via2. The top plate goes down
    from a TopMetal1 lead through TopVia1 onto a Metal5 island below the
    bottom plate, then the same way.
    """
    kit = paint.kit
    rule = kit.rule
    cut = max(rule(f"{via}.size") for via in ("Via2", "Via3", "Via4"))
    end = max(rule(f"{via}.enc_{side}_end") for via in ("Via2", "Via3", "Via4")
              for side in ("below", "above"))
    strip = kit.snap_up(max(rule("Metal2.width"), cut + 2 * end))
    lead = rule("TopMetal1.width")
    covered = widened(kit, top, lead)
    if covered != tuple(top):
        paint.box("TopMetal1", *covered)
    top = covered

    # heights below the plate
    topvia = rule("TopVia1.size")
    island_enclosure = rule("TopVia1.enc_below")
    topvia_top = kit.snap(min(plate[1] - rule("MIM.topvia1_space"),
                              bottom[1] - rule("Metal5.wide_space") - island_enclosure))
    topvia_bottom = topvia_top - topvia
    strip_top = min(topvia_bottom, plate[1] - rule("MIM.via4_space") + end)
    strip_bottom = strip_top - STRIP

    # columns of the two stacks
    bottom_left = bottom[0]
    centre = kit.snap(max(top[2] - lead / 2,
                          bottom_left + strip + APART + strip / 2))
    top_left = kit.snap(centre - strip / 2)

    # bottom plate: Metal5 tab down to its stack
    paint.box("Metal5", bottom_left, strip_bottom, bottom_left + strip, bottom[1] + strip)
    bottom_strip = stack(paint, bottom_left, strip_bottom, strip, end)

    # top plate: TopMetal1 lead, TopVia1, Metal5 island
    paint.box("TopMetal1", centre - lead / 2, topvia_bottom - rule("TopVia1.enc_above"),
              centre + lead / 2, top[3])
    paint.box("TopVia1", centre - topvia / 2, topvia_bottom, centre + topvia / 2, topvia_top)
    half = max(topvia / 2 + island_enclosure, strip / 2)
    paint.box("Metal5", centre - half, strip_bottom, centre + half,
              topvia_top + island_enclosure)
    top_strip = stack(paint, top_left, strip_bottom, strip, end)

    return {"top": Access(top_strip, "Metal2"), "bottom": Access(bottom_strip, "Metal2")}


def widened(kit, box, width):
    """A box grown about its centre to at least width each way."""
    left, bottom, right, top = box
    if right - left < width - 1e-9:
        start = kit.snap((left + right) / 2 - width / 2)
        left, right = start, start + width
    if top - bottom < width - 1e-9:
        start = kit.snap((bottom + top) / 2 - width / 2)
        bottom, top = start, start + width
    return left, bottom, right, top


def stack(paint, left, bottom, width, enclosure):
    """Metal2 to Metal4 strips with Via2 to Via4 pairs; the Metal2 box."""
    rule = paint.kit.rule
    right, top = left + width, bottom + STRIP
    for metal in ("Metal3", "Metal4"):
        paint.box(metal, left, bottom, right, top)
    for via in ("Via2", "Via3", "Via4"):
        paint.cuts(via, left, bottom, right, top, rule(f"{via}.size"),
                   rule(f"{via}.space"), enclosure)
    return paint.box("Metal2", left, bottom, right, top)
