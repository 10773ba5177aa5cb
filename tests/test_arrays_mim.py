# ----------------------------------------------------------------------------
# test_arrays_mim.py    common-centroid MiM arrays of both kits
# ----------------------------------------------------------------------------

import json

import klayout.db as db
import pytest

from mould_stim import build, kits, netlist, route, sizes
from mould_stim.analysis import centroid as centroid_check
from mould_stim.analysis import ring as ring_check
from mould_stim.arrays import mim

KITS = ("sky130", "sg13g2")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every MiM cell of both kits, written with its map and route file."""
    folder = tmp_path_factory.mktemp("mim")
    found = {}
    for name in KITS:
        kit = kits.get(name)
        cells = [*mim.CELLS, *mim.UNITS.get(name, {})]
        build.layouts(kit, folder / name, cells)
        found[name] = folder / name
    return found


@pytest.mark.parametrize("name", KITS)
@pytest.mark.parametrize("cell", list(mim.CELLS))
def test_groups_centred_and_ring_closed(built, name, cell):
    gds, group_map = built[name] / f"{cell}.gds", built[name] / f"{cell}.map.json"
    found = centroid_check.check(gds, group_map)
    assert all(error == (0, 0) for error in found.errors.values())
    closed = ring_check.check(gds, group_map)
    groups = mim.CELLS[cell][1]
    assert closed["units"] - closed["dummies"] == sum(groups.values())


@pytest.mark.parametrize("name", KITS)
def test_hold_unit_is_a_quarter_of_the_overshoot_plate(name):
    kit = kits.get(name)
    part = sizes.load(kit)["mirror.hold_gate"]
    unit = mim.hold_unit(kit)
    assert (2 * unit["w"], 2 * unit["l"]) == pytest.approx((part["w"], part["l"]))


def test_hold_sizes_that_differ_are_refused(monkeypatch):
    kit = kits.get("sky130")
    parts = sizes.load(kit)
    parts["mirror.hold_cascode"] = dict(parts["mirror.hold_cascode"], w=20.0)
    monkeypatch.setattr(sizes, "load", lambda *args: parts)
    with pytest.raises(ValueError, match="differ in size"):
        mim.hold_unit(kit)


@pytest.mark.parametrize("name", KITS)
def test_every_port_labelled_and_every_group_on_its_track(built, name):
    found = json.loads((built[name] / "arr_mim_124.route.json").read_text())
    assert {"TA", "TB", "TC", "BOT", "VSS"} <= set(found["nets"])
    kit = kits.get(name)
    layout = db.Layout()
    layout.read(str(built[name] / "arr_mim_124.gds"))
    top = layout.cell("arr_mim_124")
    label = layout.find_layer(*kit.layer(kit.labels[route.Stack(kit).horizontal]))
    texts = {text.string for text in db.Texts(top.begin_shapes_rec(label)).each()}
    assert texts == {"TA", "TB", "TC", "BOT", "VSS"}


@pytest.mark.parametrize("name", KITS)
def test_netlist_lists_each_group_and_the_dummies(name):
    kit = kits.get(name)
    text = netlist.texts(kit, capacitors=build.capacitors(kit))["arr_mim_124"]
    assert ".subckt arr_mim_124 TA TB TC BOT VSS" in text
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert [line.split()[1] for line in lines].count("TC") == 4
    assert sum(line.split()[1:3] == ["VSS", "VSS"] for line in lines) == 18
    bare = netlist.texts(kit, capacitors=build.capacitors(kit), dummies=False)["arr_mim_124"]
    assert "VSS VSS" not in bare and "18 dummies on VSS, not listed" in bare
