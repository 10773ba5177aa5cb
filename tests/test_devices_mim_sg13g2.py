# ----------------------------------------------------------------------------
# test_devices_mim_sg13g2.py    SG13G2 MiM capacitor, own drawn and PCell
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from mould_stim import kits
from mould_stim.build import new_layout
from mould_stim.devices import mim_sg13g2
from mould_stim.devices.mim import mim

KIT = kits.get("sg13g2")
SIZES = [(1.14, 1.145), (5.0, 5.0), (10.0, 10.0), (30.0, 8.0), (2.395, 17.35)]


def region(layout, cell, name):
    index = layout.layer(*KIT.layer(name))
    return db.Region(cell.begin_shapes_rec(index)).merged()


def build(w, l, pcell=False):
    layout = new_layout(KIT)
    return layout, mim(layout, KIT, w, l, pcell=pcell)


def dbu(value):
    return KIT.to_dbu(value)


def reached(layout, cell, strip):
    """Each metal that a Metal2 strip reaches up its stack, as merged regions."""
    found = {"Metal2": region(layout, cell, "Metal2").interacting(db.Region(strip))}
    for lower, cut, upper in (("Metal2", "Via2", "Metal3"), ("Metal3", "Via3", "Metal4"),
                              ("Metal4", "Via4", "Metal5"), ("Metal5", "TopVia1", "TopMetal1")):
        cuts = region(layout, cell, cut) & found[lower]
        found[upper] = region(layout, cell, upper).interacting(cuts)
    return found


# ============================================================================
# Plate
# ============================================================================

@pytest.mark.parametrize("w, l", SIZES)
def test_plate_is_exactly_w_by_l(w, l):
    layout, capacitor = build(w, l)
    plate = region(layout, capacitor.cell, "MIM")
    assert plate.count() == 1
    assert plate.bbox() == db.Box(0, 0, dbu(w), dbu(l))
    assert capacitor.plate == plate.bbox()
    assert (capacitor.w, capacitor.l) == (w, l)
    assert capacitor.model == "cap_cmim"


@pytest.mark.parametrize("w, l", SIZES)
def test_plates_are_enclosed_and_contacted(w, l):
    layout, capacitor = build(w, l)
    cell = capacitor.cell
    plate = db.Region(capacitor.plate)
    enclosure = dbu(KIT.rule("MIM.metal5_enclosure"))
    assert plate.sized(enclosure).not_inside(region(layout, cell, "Metal5")).is_empty()
    contacts = region(layout, cell, "Vmim")
    assert not contacts.is_empty()
    assert (contacts - plate.sized(-dbu(KIT.rule("MIM.via_enclosure")))).is_empty()
    assert (contacts - region(layout, cell, "TopMetal1")).is_empty()


# ============================================================================
# Access strips
# ============================================================================

@pytest.mark.parametrize("pcell", [False, True])
@pytest.mark.parametrize("w, l", [(1.14, 1.145), (10.0, 10.0), (30.0, 8.0)])
def test_access_strips_at_the_bottom_and_apart(w, l, pcell):
    layout, capacitor = build(w, l, pcell)
    cell = capacitor.cell
    top, bottom = capacitor.access["top"], capacitor.access["bottom"]
    assert top.metal == bottom.metal == "Metal2"
    for access in (top, bottom):
        box = access.box
        assert box.width() >= dbu(0.20) and box.height() >= dbu(0.80)
        assert box.bottom == cell.bbox().bottom
        assert box.top < capacitor.plate.bottom
    gap = max(top.box.left - bottom.box.right, bottom.box.left - top.box.right)
    assert gap >= dbu(mim_sg13g2.APART)

    # nothing else on Metal2
    strips = db.Region(top.box) + db.Region(bottom.box)
    assert (region(layout, cell, "Metal2") ^ strips.merged()).is_empty()


@pytest.mark.parametrize("pcell", [False, True])
def test_each_strip_reaches_its_own_plate(pcell):
    layout, capacitor = build(10.0, 10.0, pcell)
    cell = capacitor.cell
    plate = db.Region(capacitor.plate)

    bottom = reached(layout, cell, capacitor.access["bottom"].box)
    assert not bottom["Metal5"].interacting(plate).is_empty()
    assert bottom["TopMetal1"].is_empty()

    top = reached(layout, cell, capacitor.access["top"].box)
    assert top["Metal5"].interacting(plate).is_empty()
    contacts = region(layout, cell, "Vmim")
    assert (contacts - top["TopMetal1"]).is_empty()


# ============================================================================
# PCell
# ============================================================================

@pytest.mark.parametrize("w, l", [(10.0, 10.0), (2.39, 26.0)])
def test_pcell_draws_its_mim_box_w_by_l(w, l):
    layout, capacitor = build(w, l, pcell=True)
    plate = region(layout, capacitor.cell, "MIM")
    assert plate.count() == 1
    assert plate.bbox() == db.Box(0, 0, dbu(w), dbu(l)) == capacitor.plate
    assert capacitor.model == "cap_cmim"


# ============================================================================
# Sizes refused
# ============================================================================

@pytest.mark.parametrize("pcell", [False, True])
@pytest.mark.parametrize("w, l, message", [
    (1.0, 5.0, "under the minimum"),
    (5.0, 31.0, "over the maximum"),
    (10.002, 10.0, "off the"),
    (1.14, 1.14, "MIM.f"),
    ("10", 10.0, "not a length"),
])
def test_bad_sizes_are_refused(w, l, message, pcell):
    with pytest.raises(ValueError, match=message):
        build(w, l, pcell)


def test_a_cell_name_is_not_reused():
    layout = new_layout(KIT)
    mim(layout, KIT, 5.0, 5.0, name="unit")
    with pytest.raises(ValueError, match="exists already"):
        mim(layout, KIT, 5.0, 5.0, name="unit")
