# ----------------------------------------------------------------------------
# tests/test_devices_mim_sky130.py    drawn SKY130 MiM unit checks
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from mould_stim import kits
from mould_stim.devices.mim import Capacitor, mim

KIT = kits.get("sky130")

# least, square, wide, tall and odd plates
SIZES = [
    (1.0,   1.0),
    (5.0,   5.0),
    (22.5,  22.5),
    (30.0,  8.0),
    (1.0,   30.0),
    (1.005, 2.345),
]

# each cut and the layers it joins, via3 on the capm apart from the rest
CUTS = [("via", "met1", "met2"), ("via2", "met2", "met3"), ("via3", "met3", "met4"),
        ("contact", "capm", "met4")]

def build(w, l):
    layout = db.Layout()
    layout.dbu = KIT.dbu
    return layout, mim(layout, KIT, w, l)


def region(layout, cell, name):
    index = layout.layer(*KIT.layer(name))
    return db.Region(cell.begin_shapes_rec(index)).merged()


def dbu(value):
    return round(value / KIT.dbu)


def reach(layout, cell, start):
    """Every plate and metal shape joined to a met1 box through the cuts."""
    layers = {name: region(layout, cell, name)
              for name in ("met1", "met2", "met3", "met4", "capm")}
    cuts = {name: region(layout, cell, name) for name in ("via", "via2", "via3")}
    cuts["contact"] = cuts["via3"] & layers["capm"]
    cuts["via3"] -= layers["capm"]
    found = {name: db.Region() for name in layers}
    found["met1"] = layers["met1"].interacting(db.Region(start))
    while True:
        grown = False
        for cut, lower, upper in CUTS:
            for here, there in ((lower, upper), (upper, lower)):
                joined = cuts[cut].interacting(found[here])
                more = layers[there].interacting(joined) - found[there]
                if not more.is_empty():
                    found[there] = (found[there] + more).merged()
                    grown = True
        if not grown:
            return found


# ============================================================================
# Geometry
# ============================================================================

@pytest.mark.parametrize("w, l", SIZES)
def test_plate_is_exactly_w_by_l(w, l):
    layout, capacitor = build(w, l)
    assert isinstance(capacitor, Capacitor)
    assert capacitor.model == "sky130_fd_pr__cap_mim_m3_1"
    assert capacitor.params() == {"w": w, "l": l}
    capm = region(layout, capacitor.cell, "capm")
    assert capm.count() == 1
    assert capm.bbox() == capacitor.plate
    assert capacitor.plate.width() == dbu(w)
    assert capacitor.plate.height() == dbu(l)


@pytest.mark.parametrize("w, l", SIZES)
def test_plate_margins(w, l):
    layout, capacitor = build(w, l)
    plate = db.Region(capacitor.plate)
    met3 = region(layout, capacitor.cell, "met3")
    bottom = met3.interacting(plate)
    margin = dbu(KIT.rule("capm.met3_enclosure"))
    assert (plate.sized(margin) - bottom).is_empty()

    # via3 on the capm lies well inside it
    contacts = region(layout, capacitor.cell, "via3") & plate
    assert not contacts.is_empty()
    assert (contacts.sized(dbu(KIT.rule("capm.via3_enclosure"))) - plate).is_empty()

    # the top plate's island keeps clear of the capm
    island = met3 - bottom
    assert not island.is_empty()
    assert island.separation_check(plate, dbu(KIT.rule("capm.met3_space"))).is_empty()


# ============================================================================
# Access
# ============================================================================

@pytest.mark.parametrize("w, l", SIZES)
def test_access_strips_at_the_bottom_and_apart(w, l):
    layout, capacitor = build(w, l)
    cell = capacitor.cell
    assert set(capacitor.access) == {"top", "bottom"}
    strips = [capacitor.access[key] for key in ("top", "bottom")]
    for access in strips:
        box = access.box
        assert access.metal == "met1"
        assert access.align == "centre"
        assert box.width() >= dbu(0.26)
        assert box.height() >= dbu(0.5)
        assert box.bottom == cell.bbox().bottom
        assert box.top < capacitor.plate.bottom
    top, bottom = (access.box for access in strips)
    assert max(bottom.left - top.right, top.left - bottom.right) >= dbu(1.5)

    # nothing else on met1 near the strips
    met1 = region(layout, cell, "met1")
    both = db.Region(top) + db.Region(bottom)
    assert (met1 - both).is_empty() or \
        (met1 - both).separation_check(both, dbu(KIT.rule("met1.space"))).is_empty()


@pytest.mark.parametrize("w, l", SIZES)
def test_each_strip_reaches_its_plate(w, l):
    layout, capacitor = build(w, l)
    cell = capacitor.cell
    plate = db.Region(capacitor.plate)
    contacts = region(layout, cell, "via3") & plate
    top = reach(layout, cell, capacitor.access["top"].box)
    bottom = reach(layout, cell, capacitor.access["bottom"].box)

    # bottom plate met3 only, top plate met4 over the capm contacts
    assert not bottom["met3"].interacting(plate).is_empty()
    assert bottom["met4"].is_empty() and bottom["capm"].is_empty()
    assert top["met3"].interacting(plate).is_empty()
    assert (contacts - top["met4"]).is_empty()
    assert (top["capm"] ^ plate).is_empty()
    for name in ("met1", "met2", "met3"):
        assert (top[name] & bottom[name]).is_empty()


# ============================================================================
# Sizes
# ============================================================================

@pytest.mark.parametrize("w, l, text", [
    (0.995, 1.0,  "under the minimum"),
    (1.0,   0.5,  "under the minimum"),
    (30.005, 5.0, "over the maximum"),
    (5.0,   31.0, "over the maximum"),
    (1.002, 1.0,  "off the"),
    (5.0,   2.5001, "off the"),
])
def test_sizes_the_kit_forbids_are_refused(w, l, text):
    layout = db.Layout()
    layout.dbu = KIT.dbu
    with pytest.raises(ValueError, match=text):
        mim(layout, KIT, w, l)


def test_default_name():
    _, capacitor = build(22.5, 22.5)
    assert capacitor.cell.name == "mim_w22p5_l22p5"
