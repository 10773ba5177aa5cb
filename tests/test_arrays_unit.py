# ----------------------------------------------------------------------------
# tests/test_arrays_unit.py    common-centroid unit arrays as built
# ----------------------------------------------------------------------------

import dataclasses
import json
from collections import Counter

import klayout.db as db
import pytest

from mould_stim import build, kits, netlist
from mould_stim.analysis import centroid as centroid_check
from mould_stim.analysis import ring as ring_check
from mould_stim.arrays import centroid, unit
from mould_stim.devices.mos import mos
from mould_stim.route import Stack

KITS = ("sky130", "sg13g2")
CASES = [(kit, cell) for kit in KITS for cell in unit.CELLS]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Every test cell of both kits, built by build.layouts; (kit, cell) -> (GDS, map)."""
    folder = tmp_path_factory.mktemp("arrays")
    found = {}
    for name in KITS:
        build.layouts(kits.get(name), folder / name, list(unit.CELLS))
        for cell in unit.CELLS:
            found[(name, cell)] = (folder / name / f"{cell}.gds",
                                   folder / name / f"{cell}.map.json")
    return found


def expected(cell):
    """Units of each group, padding included, and the dummies around and inside the pattern."""
    _, _, groups = unit.CELLS[cell]
    pattern = centroid.pattern(list(groups.values()))
    counts = dict(zip(groups, pattern.placed))
    positions = (pattern.rows + 2) * (pattern.columns + 2)
    return counts, positions - sum(pattern.placed), positions


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


@dataclasses.dataclass
class Wiring:
    units: list                 # (group, {d, g, s: net id}) of every drawn unit but the dummies
    ports: dict                 # port label -> net id
    extraction: object          # klayout.db.LayoutToNetlist of the flattened array
    layers: dict                # metal or cut -> its extraction layer


def wiring(layout, kit, top, found, role, size):
    """The routed net of every unit terminal and port label of a built array.

    Only the metals and cuts of a flattened copy are connected, so two
    terminals share a net only where the routing joins them.
    """
    stack = Stack(kit)
    flat = layout.cell(layout.add_cell(f"{top.name}_flat"))
    flat.copy_tree(top)
    flat.flatten(True)
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, flat, []))
    chain = (stack.device, stack.lower, stack.vertical, stack.upper, stack.horizontal)
    layers = {}
    for name in chain:
        layers[name] = extraction.make_layer(layout.layer(*kit.layer(name)), name)
        extraction.connect(layers[name])
    for lower, upper in zip(chain, chain[1:]):
        extraction.connect(layers[lower], layers[upper])
    extraction.extract_netlist()

    def net_at(metal, point):
        net = extraction.probe_net(layers[metal], point)
        return net.cluster_id if net else None

    # terminals of each unit
    device = mos(build.new_layout(kit), kit, role, size["w"], size["l"], size.get("nf", 1))
    unit_cell = layout.cell(f"{top.name}_unit")
    units = []
    for instance in top.each_inst():
        if instance.cell_index != unit_cell.cell_index():
            continue
        group = next(entry["group"] for entry in found["units"]
                     if instance.bbox().inside(db.Box(*entry["box"])))
        if group == unit.DUMMY:
            continue
        nets = {}
        for terminal in "dgs":
            access = device.access[terminal].moved(instance.trans.disp)
            nets[terminal] = net_at(access.metal, access.box.center())
        units.append((group, nets))

    # port labels
    label = layout.layer(*kit.layer(kit.labels[stack.horizontal]))
    ports = {shape.text.string: net_at(stack.horizontal, db.Point(shape.text.x, shape.text.y))
             for shape in top.shapes(label).each() if shape.is_text()}
    return Wiring(units, ports, extraction, layers)


# ============================================================================
# Built cells
# ============================================================================

@pytest.mark.parametrize("kit_name, cell", CASES)
def test_map_lists_every_unit(built, kit_name, cell):
    gds, map_path = built[(kit_name, cell)]
    found = json.loads(map_path.read_text())
    counts, dummies, positions = expected(cell)
    assert gds.is_file()
    assert found["cell"] == cell and found["kit"] == kit_name
    assert len(found["units"]) == positions
    groups = Counter(entry["group"] for entry in found["units"])
    assert groups == Counter({**counts, unit.DUMMY: dummies})


@pytest.mark.parametrize("kit_name, cell", CASES)
def test_every_position_holds_a_device(built, kit_name, cell):
    gds, map_path = built[(kit_name, cell)]
    layout = read(gds)
    top = layout.cell(cell)
    device = layout.cell(f"{cell}_unit")
    places = [instance.bbox() for instance in top.each_inst()
              if instance.cell_index == device.cell_index()]
    boxes = [db.Box(*entry["box"]) for entry in json.loads(map_path.read_text())["units"]]
    assert len(places) == len(boxes)
    for box in boxes:
        assert sum(place.inside(box) for place in places) == 1, box


@pytest.mark.parametrize("kit_name, cell", CASES)
def test_centroid_and_ring_checks_pass(built, kit_name, cell):
    gds, map_path = built[(kit_name, cell)]
    result = centroid_check.check(gds, map_path)
    assert set(result.errors) == set(unit.CELLS[cell][2])
    found = ring_check.check(gds, map_path)
    assert found["dummies"] == expected(cell)[1]


@pytest.mark.parametrize("kit_name, cell", CASES)
def test_ports_labelled_on_the_track_metal(built, kit_name, cell):
    kit = kits.get(kit_name)
    gds, _ = built[(kit_name, cell)]
    layout = read(gds)
    top = layout.cell(cell)
    metal = kit.metals[2]
    label = layout.find_layer(*kit.layer(kit.labels[metal]))
    texts = [shape.text for shape in top.shapes(label).each() if shape.is_text()]
    assert sorted(text.string for text in texts) == sorted(unit.ports(unit.CELLS[cell][2]))
    tracks = db.Region(top.shapes(layout.find_layer(*kit.layer(metal))))
    for text in texts:
        point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        assert not (db.Region(point) & tracks).is_empty(), text.string


@pytest.mark.parametrize("kit_name, cell", CASES)
def test_schematic_lists_every_drawn_device(kit_name, cell):
    kit = kits.get(kit_name)
    role, size, groups = unit.CELLS[cell]
    counts, dummies, positions = expected(cell)
    text = netlist.render_array(kit, cell, role, size, groups)
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == positions
    assert sum(line[1:5] == ["B"] * 4 for line in lines) == dummies
    assert f".subckt {cell} {' '.join(unit.ports(groups))}" in text

    # the CDL view leaves the dummies out
    bare = netlist.render_array(kit, cell, role, size, groups, dummies=False)
    assert sum(line.startswith("X") for line in bare.splitlines()) == sum(counts.values())


def test_padded_group_is_drawn_and_mapped():
    kit = kits.get("sky130")
    layout = build.new_layout(kit)
    _, found = unit.array(layout, kit, "arr_padded", "nfet_lv", unit.UNIT, {"a": 1, "b": 1})
    pattern = centroid.pattern([1, 1])
    assert pattern.padded
    groups = Counter(entry["group"] for entry in found["units"])
    assert [groups["a"], groups["b"]] == list(pattern.placed)


# ============================================================================
# Net map
# ============================================================================

MIRRORED = {"a": {"d": "IN",  "g": "IN", "s": "S"},
            "b": {"d": "OUT", "g": "IN", "s": "S"}}


@pytest.mark.parametrize("kit_name", KITS)
def test_net_below_and_above_joined(kit_name):
    kit = kits.get(kit_name)
    layout = build.new_layout(kit)
    top, found = unit.array(layout, kit, "arr_nets", "nfet_lv", unit.UNIT,
                            {"a": 2, "b": 2}, nets=MIRRORED)
    drawn = wiring(layout, kit, top, found, "nfet_lv", unit.UNIT)
    assert set(drawn.ports) == {"IN", "S", "OUT", "B"}
    for group, nets in drawn.units:
        assert None not in nets.values()
        assert nets["g"] == drawn.ports["IN"]
        assert nets["s"] == drawn.ports["S"]
        assert nets["d"] == drawn.ports["IN" if group == "a" else "OUT"]
    assert len(set(drawn.ports.values())) == 4



def test_default_nets_are_the_group_ports():
    nets = unit.default_nets(["a", "b"])
    assert nets == {"a": {"d": "DA", "g": "GA", "s": "SA"},
                    "b": {"d": "DB", "g": "GB", "s": "SB"}}
    assert unit.net_order(nets) == unit.ports(["a", "b"])


@pytest.mark.parametrize("nets, message", [
    ({"a": {"d": "IN", "g": "IN", "x": "S"}, "b": MIRRORED["b"]}, "unknown terminal x"),
    ({"a": {"d": "IN", "g": "IN"}, "b": MIRRORED["b"]},           "no net for s"),
    ({"a": MIRRORED["a"]},                                        "nets name groups"),
    ({"a": MIRRORED["a"], "b": {"d": "in", "g": "IN", "s": "S"}}, "differ only in case"),
    ({"a": MIRRORED["a"], "b": {"d": "OUT 1", "g": "IN", "s": "S"}}, "is not a letter"),
    ({"a": MIRRORED["a"], "b": "OUT"},                            "must map d, g and s"),
])
def test_bad_net_map_refused(nets, message):
    kit = kits.get("sky130")
    with pytest.raises(ValueError, match=message):
        unit.array(build.new_layout(kit), kit, "arr_bad", "nfet_lv", unit.UNIT,
                   {"a": 2, "b": 2}, nets=nets)


def test_port_off_the_net_map_refused():
    kit = kits.get("sky130")
    with pytest.raises(ValueError, match=r"ports \['TAIL'\] are no nets"):
        unit.array(build.new_layout(kit), kit, "arr_bad", "nfet_lv", unit.UNIT,
                   {"a": 2, "b": 2}, nets=MIRRORED, ports=["IN", "TAIL"])


# ============================================================================
# Bad arguments
# ============================================================================

@pytest.mark.parametrize("groups, message", [
    ({},                   "non-empty"),
    ([("a", 1)],           "non-empty mapping"),
    ({"a": 0, "b": 4},     "'a' has 0 units"),
    ({"a": 1, "b": 2.5},   "'b' has 2.5 units"),
    ({"a": 1, "A": 2},     "same port names"),
    ({"dummy": 2},         "name of a dummy"),
    ({"a_1": 2},           "letters and digits"),
])
def test_bad_groups_refused(groups, message):
    kit = kits.get("sky130")
    with pytest.raises(ValueError, match=message):
        unit.array(build.new_layout(kit), kit, "arr_bad", "nfet_lv", unit.UNIT, groups)


def test_unknown_role_refused():
    kit = kits.get("sg13g2")
    with pytest.raises(ValueError, match="no role 'nfet_xv'"):
        unit.array(build.new_layout(kit), kit, "arr_bad", "nfet_xv", unit.UNIT, {"a": 2})


def test_made_up_kit_refused():
    layout = db.Layout()
    with pytest.raises(ValueError, match="nokit"):
        unit.array(layout, "nokit", "arr_bad", "nfet_lv", unit.UNIT, {"a": 2})
    fake = dataclasses.replace(kits.get("sky130"), name="nokit")
    with pytest.raises(ValueError, match="no arrays for kit 'nokit'"):
        unit.array(layout, fake, "arr_bad", "nfet_lv", unit.UNIT, {"a": 2})


def test_size_without_length_refused():
    kit = kits.get("sky130")
    with pytest.raises(ValueError, match="does not hold w and l"):
        unit.array(build.new_layout(kit), kit, "arr_bad", "nfet_lv", {"w": 1.0}, {"a": 2})
