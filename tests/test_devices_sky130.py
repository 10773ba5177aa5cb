# ----------------------------------------------------------------------------
# tests/test_devices_sky130.py    drawn SKY130 MOSFET checks
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from mould_stim import kits
from mould_stim.devices.mos import mos

KIT = kits.get("sky130")


def gates(layout, device):
    def region(name):
        index = layout.layer(*KIT.layer(name))
        return db.Region(device.cell.begin_shapes_rec(index))

    return (region("poly") & region("diff")).merged()


def build(role, w, l, nf=1):
    layout = db.Layout()
    layout.dbu = KIT.dbu
    return layout, mos(layout, KIT, role, w, l, nf)


# ============================================================================
# Geometry
# ============================================================================

@pytest.mark.parametrize("role, w, l, nf", [
    ("nfet_lv", 2.0, 4.0, 1),
    ("nfet_lv", 0.42, 0.15, 1),
    ("nfet_lv", 4.0, 1.0, 4),
    ("pfet_lv", 2.0, 1.0, 2),
])
def test_gate_area(role, w, l, nf):
    layout, device = build(role, w, l, nf)
    area = gates(layout, device).area() * KIT.dbu ** 2
    assert area == pytest.approx(w * l, abs=1e-6)


@pytest.mark.parametrize("nf", [1, 2, 3, 4])
def test_finger_count(nf):
    layout, device = build("nfet_lv", 0.5 * nf, 0.5, nf)
    assert gates(layout, device).count() == nf


def test_terminals_on_li1():
    layout, device = build("nfet_lv", 3.0, 0.5, 3)
    assert set(device.terminals) == {"d", "g", "s", "s_met1", "b"}
    li1 = layout.layer(*KIT.layer("li1"))
    drawn = db.Region(device.cell.shapes(li1))
    for key in ("d", "g", "s", "b"):
        for box in device.terminals[key]:
            assert (db.Region(box) - drawn).is_empty()


# ============================================================================
# Bad input
# ============================================================================

def test_bad_role():
    with pytest.raises(ValueError, match="nfet_xx"):
        build("nfet_xx", 1.0, 0.5)


def test_narrow_finger():
    with pytest.raises(ValueError, match="finger width"):
        build("nfet_lv", 0.8, 0.5, 2)


def test_off_grid_length():
    with pytest.raises(ValueError, match="grid"):
        build("pfet_lv", 1.0, 0.152)


def test_unknown_kit():
    with pytest.raises(kits.KitError):
        kits.get("nokit")
