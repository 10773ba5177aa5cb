# ----------------------------------------------------------------------------
# devices/mim_sky130.py    own drawn SKY130 MiM unit capacitor
# ----------------------------------------------------------------------------

from ..geometry import Painter
from . import Access
from .mim import Capacitor

# cuts of each via in a plate's stack
CUTS = 2


# ============================================================================
# Entry
# ============================================================================

def draw(layout, kit, w, l, name):
    """A cap_mim_m3_1 of capm w x l um in a new cell; returns a Capacitor.

    w runs along x and l along y, as Magic extracts them. The bottom plate
    is met3 and the top plate met4 through via3 on capm. Each plate comes
    down to a met1 access strip at the bottom edge of the cell: the bottom
    plate through a met3 tab below the capm, the top plate through a met3
    island left of the bottom plate. The cell's lower left corner is at the
    origin.
    """
    if abs(layout.dbu - kit.dbu) > 1e-12:
        raise ValueError(f"layout dbu {layout.dbu} differs from the kit's {kit.dbu}")
    w, l = kit.snap(w), kit.snap(l)
    cell = layout.create_cell(layout.unique_cell_name(name))
    plan = Plan(kit)
    plate, strips = paint(Painter(layout, cell, kit), plan, w, l)
    return Capacitor(cell=cell, model=kit.model("mim"), w=w, l=l, plate=plate,
                     access={"top": Access(strips["top"], "met1"),
                             "bottom": Access(strips["bottom"], "met1")})


# ============================================================================
# Plan
# ============================================================================

class Plan:
    """Stack column, plate margins and clearances of the kit, in um."""

    def __init__(self, kit):
        rule = kit.rule
        self.kit = kit
        self.via = (rule("via.size"), rule("via.space"),
                    max(rule("via.enc_below_end"), rule("via.enc_above_end")))
        self.via2 = (rule("via2.size"), rule("via2.space"),
                     max(rule("via2.enc_below_end"), rule("via2.enc_above_end")))
        self.via3 = (rule("via3.size"), rule("via3.space"),
                     max(rule("via3.enc_below_end"), rule("via3.enc_above_end")))

        # stack column, also the met1 access strip
        def span(cut):
            size, space, enclosure = cut
            return CUTS * size + (CUTS - 1) * space + 2 * enclosure

        def side(cut):
            size, _, enclosure = cut
            return size + 2 * enclosure

        self.column_width = kit.snap_up(max(side(self.via), side(self.via2), side(self.via3),
                                            rule("met1.width"), rule("met2.width"),
                                            rule("met3.width"), rule("met4.width")))
        self.column_height = kit.snap_up(max(span(self.via), span(self.via2),
                                             span(self.via3)))

        # plates
        self.enclosure = rule("capm.met3_enclosure")
        self.contact = rule("capm.via3_enclosure")
        self.top_inset = kit.snap(self.contact - rule("via3.enc_above"))

        # capm above the bottom tab's via2 and beside the top plate's island
        self.lift = kit.snap_up(max(self.column_height + self.enclosure,
                                    self.column_height - self.via2[2]
                                    + rule("capm.via2_space")))
        self.island_space = kit.snap_up(max(rule("capm.met3_space"),
                                            rule("capm.plate_space") + self.enclosure,
                                            rule("capm.via3_space") - self.via3[2]))


# ============================================================================
# Drawing
# ============================================================================

def paint(painter, plan, w, l):
    """Draws the plates and both stacks; returns the capm box and the strips."""
    kit = plan.kit
    column = plan.column_width
    height = plan.column_height

    # capm and the bottom plate
    left = kit.snap(column + plan.island_space)
    bottom = plan.lift
    right, top = left + w, bottom + l
    plate = painter.box("capm", left, bottom, right, top)
    margin = plan.enclosure
    painter.box("met3", left - margin, bottom - margin, right + margin, top + margin)

    # top plate contacts and met4
    inset = plan.contact
    size, space, _ = plan.via3
    painter.cuts("via3", left + inset, bottom + inset, right - inset, top - inset,
                 size, space)
    inset = plan.top_inset
    painter.box("met4", left + inset, bottom + inset, right - inset, top - inset)

    # bottom plate tab under the capm's right end
    tab = kit.snap(right + margin - column)
    painter.box("met3", tab, 0, tab + column, bottom - margin)
    strips = {"bottom": stack(painter, plan, tab, via3=False)}

    # top plate island and its met4 bridge
    strips["top"] = stack(painter, plan, 0, via3=True)
    painter.box("met3", 0, 0, column, height)
    bridge = bottom + plan.top_inset
    reach = min(height, l - 2 * plan.top_inset)
    painter.box("met4", 0, 0, column, bridge + reach)
    painter.box("met4", 0, bridge, left + plan.top_inset, bridge + reach)
    return plate, strips


def stack(painter, plan, x, via3):
    """The met1 strip, met2 pad and cuts of one plate's column at x; returns the strip."""
    column = plan.column_width
    height = plan.column_height
    strip = painter.box("met1", x, 0, x + column, height)
    painter.box("met2", x, 0, x + column, height)
    cuts = [("via", plan.via), ("via2", plan.via2)]
    if via3:
        cuts.append(("via3", plan.via3))
    for name, (size, space, enclosure) in cuts:
        painter.cuts(name, x, 0, x + column, height, size, space, enclosure)
    return strip

