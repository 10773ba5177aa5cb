# ----------------------------------------------------------------------------
# devices/mos.py    own drawn MOSFETs
# ----------------------------------------------------------------------------

from ..geometry import Painter
from . import Access, Device

ROLES = {
    "nfet_lv": {"well": None,    "diff_implant": "nsdm", "tap_implant": "psdm"},
    "pfet_lv": {"well": "nwell", "diff_implant": "psdm", "tap_implant": "nsdm"},
}


# ============================================================================
# Entry
# ============================================================================

def mos(layout, kit, role, w, l, nf=1, name=None):
    """One MOSFET with body tie and gate strap in a new cell; returns a Device.

    w is the total width and l the gate length, both in um; each of the nf
    fingers is w/nf wide. Source and drain strips alternate from the left,
    source first, and a tap stripe on the left ties the body.

    Terminal keys, each a list of klayout.db.Box in database units:

        d       drain on li1 (the strap below the device first when nf > 1)
        s       source strips on li1
        s_met1  source strap on met1 above the diffusion (nf > 1, else empty)
        g       gate strap on li1 above the device
        b       body tap stripe on li1

    The drain strips are joined by an li1 strap below the device and the
    source strips by a met1 strap through mcon, which sits between the
    diffusion and the gate strap. A pfet's nwell covers the whole cell and
    reaches 0.08 um past the drawn shapes above and below, so pfets stack
    with touching bounding boxes.
    """
    if kit.name == "sg13g2":
        from .sg13 import pcell_mos
        return pcell_mos(layout, kit, role, w, l, nf=nf, name=name)
    if kit.name != "sky130":
        raise ValueError(f"no drawn MOSFETs for kit '{kit.name}'")
    if role not in ROLES:
        known = ", ".join(sorted(ROLES))
        raise ValueError(f"no drawn MOSFET for role '{role}' (roles: {known})")

    finger = check_size(kit, role, w, l, nf)
    nf = int(nf)
    cell = layout.create_cell(name or default_name(role, w, l, nf))
    terminals = draw(Painter(layout, cell, kit), kit, ROLES[role],
                     finger, kit.snap(l), nf)
    return Device(cell=cell, role=role, model=kit.model(role), w=w, l=l,
                  nf=nf, terminals=terminals, access=access(terminals, nf))


def access(terminals, nf):
    """Router access: gate from above, the rest from below."""
    points = {"g": Access(terminals["g"][0], "li1"),
              "b": Access(terminals["b"][0], "li1")}
    if nf == 1:
        points["d"] = Access(terminals["d"][0], "li1")
        points["s"] = Access(terminals["s"][0], "li1")
    else:
        points["d"] = Access(terminals["d"][0], "li1", "right")
        points["s"] = Access(terminals["s_met1"][0], "met1", "left")
    return points


def check_size(kit, role, w, l, nf):
    """The finger width in um; bad sizes raise ValueError."""
    if int(nf) != nf or nf < 1:
        raise ValueError(f"{role}: nf must be a whole number of at least 1, "
                         f"not {nf}")
    finger = w / nf
    for label, value in (("w", w), ("l", l), ("w/nf", finger)):
        if abs(value - kit.snap(value)) > 1e-9:
            raise ValueError(f"{role}: {label} = {value} um is off the "
                             f"{kit.grid} um grid")
    wmin, lmin = kit.rule(f"{role}.wmin"), kit.rule(f"{role}.lmin")
    if finger < wmin - 1e-9:
        raise ValueError(f"{role}: finger width {finger:g} um is below the "
                         f"minimum of {wmin} um")
    if l < lmin - 1e-9:
        raise ValueError(f"{role}: length {l:g} um is below the minimum "
                         f"of {lmin} um")
    return kit.snap(finger)


def default_name(role, w, l, nf):
    text = f"{role}_w{w:g}_l{l:g}_nf{nf}"
    return text.replace(".", "p")


# ============================================================================
# Drawing
# ============================================================================

def draw(paint, kit, flavour, width, length, nf):
    """Draws the device with its diffusion from (0, 0); returns terminals."""
    rule = kit.rule
    licon = rule("licon.size")
    licon_space = rule("licon.space")
    mcon = rule("mcon.size")
    pfet = flavour["well"] is not None

    # strip and gate columns
    end = rule("licon.gate_space") + licon + rule("licon.diff_end")
    end = max(end, rule("diff.poly_extension"))
    inner = licon + 2 * rule("licon.gate_space")
    gates = []
    x = end
    for _ in range(nf):
        gates.append((x, x + length))
        x += length + inner
    diff_right = gates[-1][1] + end

    strips = []
    for index in range(nf + 1):
        if index == 0:
            left = end - rule("licon.gate_space") - licon
        else:
            left = gates[index - 1][1] + rule("licon.gate_space")
        strips.append((left, left + licon))

    # diffusion and contacts
    paint.box("diff", 0, 0, diff_right, width)
    enclosure = rule("licon.diff_enclosure")
    li_end = rule("li1.licon_end")
    strip_cuts = []
    for left, right in strips:
        cuts = paint.cuts("licon", left, enclosure, right, width - enclosure,
                        licon, licon_space)
        strip_cuts.append((min(c.bottom for c in cuts) * kit.dbu,
                           max(c.top for c in cuts) * kit.dbu))
    cut_bottom = min(bottom for bottom, _ in strip_cuts)
    cut_top = max(top for _, top in strip_cuts)
    li_bottom = kit.snap(cut_bottom - li_end)
    li_top = kit.snap(cut_top + li_end)

    sources = strips[0::2]
    drains = strips[1::2]
    terminals = {"d": [], "s": [], "s_met1": [], "g": [], "b": []}

    # source strips, met1 strap above the diffusion
    if nf > 1:
        mcon_bottom = width + rule("mcon.enc_above")
        source_top = mcon_bottom + mcon
        for left, right in sources:
            terminals["s"].append(
                paint.box("li1", left, li_bottom, right, source_top))
            paint.box("mcon", left, mcon_bottom, right, source_top)
        met1_end = rule("mcon.enc_above_end")
        terminals["s_met1"].append(paint.box(
            "met1", sources[0][0] - met1_end, width,
            sources[-1][1] + met1_end, source_top + rule("mcon.enc_above")))
    else:
        source_top = li_top
        left, right = sources[0]
        terminals["s"].append(paint.box("li1", left, li_bottom, right, li_top))

    # drain strips, li1 strap below the device
    if nf > 1:
        strap_top = li_bottom - rule("li1.space")
        strap_bottom = strap_top - rule("li1.width")
        terminals["d"].append(paint.box(
            "li1", drains[0][0], strap_bottom, drains[-1][1], strap_top))
        for left, right in drains:
            terminals["d"].append(
                paint.box("li1", left, strap_bottom, right, li_top))
    else:
        left, right = drains[0]
        terminals["d"].append(paint.box("li1", left, li_bottom, right, li_top))

    # gate fingers and strap
    diff_clear = rule("licon.poly_pdiff_space" if pfet
                      else "licon.poly_ndiff_space")
    diff_clear = max(diff_clear,
                     rule("npc.licon_enclosure") + rule("npc.diff_space"))
    gate_cut = kit.snap(max(width + diff_clear,
                            source_top + rule("li1.space")))
    if nf > 1:
        # room for an mcon on the gate strap above the met1 source strap
        strap_top = source_top + rule("mcon.enc_above")
        gate_cut = kit.snap(max(gate_cut,
                                strap_top + rule("met1.space") + rule("mcon.enc_above_end"),
                                source_top + rule("mcon.space")))
    poly_enclosure = rule("licon.poly_enclosure")
    poly_end = rule("licon.poly_end")
    bar_left, bar_right = gates[0][0], gates[-1][1]
    bar_min = licon + 2 * poly_end
    if bar_right - bar_left < bar_min:
        middle = (bar_left + bar_right) / 2
        bar_left = kit.snap(middle - bar_min / 2)
        bar_right = bar_left + bar_min
    bar_top = gate_cut + licon + poly_enclosure
    for left, right in gates:
        paint.box("poly", left, -rule("poly.endcap"), right, bar_top)
    paint.box("poly", bar_left, gate_cut - poly_enclosure, bar_right, bar_top)
    cuts = paint.cuts("licon", bar_left + poly_end, gate_cut,
                    bar_right - poly_end, gate_cut + licon, licon, licon_space)
    cut_left = min(c.left for c in cuts) * kit.dbu
    cut_right = max(c.right for c in cuts) * kit.dbu
    npc = rule("npc.licon_enclosure")
    paint.box("npc", cut_left - npc, gate_cut - npc, cut_right + npc,
              gate_cut + licon + npc)

    # gate li1, widened to the minimum area
    gate_left, gate_right = cut_left - li_end, cut_right + li_end
    short = rule("li1.area") / licon - (gate_right - gate_left)
    if short > -kit.grid:
        grow = kit.snap_up(short / 2 + kit.grid)
        gate_left, gate_right = gate_left - grow, gate_right + grow
    terminals["g"].append(paint.box("li1", gate_left, gate_cut, gate_right,
                                    gate_cut + licon))

    # body tap stripe
    tap_enclosure = rule("licon.diff_enclosure")
    tap_width = licon + 2 * tap_enclosure
    tap_right = -rule("tap.diff_space")
    tap_left = tap_right - tap_width
    paint.box("tap", tap_left, 0, tap_right, width)
    tap_end = rule("licon.tap_end")
    cuts = paint.cuts("licon", tap_left + tap_enclosure, tap_end,
                    tap_right - tap_enclosure, width - tap_end,
                    licon, licon_space)
    tap_bottom = min(c.bottom for c in cuts) * kit.dbu - li_end
    tap_top = max(c.top for c in cuts) * kit.dbu + li_end
    terminals["b"].append(paint.box(
        "li1", tap_left + tap_enclosure, kit.snap(tap_bottom),
        tap_right - tap_enclosure, kit.snap(tap_top)))

    # implants, abutting between tap and diffusion
    implant = rule("implant.enclosure")
    seam = -implant
    paint.box(flavour["diff_implant"], seam, -implant, diff_right + implant,
              width + implant)
    paint.box(flavour["tap_implant"], tap_left - implant, -implant, seam,
              width + implant)

    # nwell over the whole device
    # The well reaches past the drawn shapes above and below, so that pfets
    # stacked with touching bounding boxes share one legal well.
    if pfet:
        margin = max(rule("nwell.pdiff_enclosure"),
                     rule("nwell.ntap_enclosure"))
        stack = rule("nwell.stack_margin")
        drawn = paint.cell.bbox()
        well = [min(tap_left - margin, drawn.left * kit.dbu),
                min(-margin, drawn.bottom * kit.dbu - stack),
                max(diff_right + margin, drawn.right * kit.dbu),
                max(width + margin, drawn.top * kit.dbu + stack)]
        for low, high in ((0, 2), (1, 3)):
            short = rule("nwell.width") - (well[high] - well[low])
            if short > 0:
                grow = kit.snap_up(short / 2)
                well[low] -= grow
                well[high] += grow
        paint.box("nwell", *well)

    return terminals
