# ----------------------------------------------------------------------------
# test_route.py    grid router and its shielded nets
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as db
import pytest

from mould_stim import kits, route
from mould_stim.analysis import AnalysisError, shield
from mould_stim.devices import Access

CASES = Path(__file__).parent / "cases" / "route"
KITS = ("sky130", "sg13g2")


class Cell:
    """An empty cell of a kit, its router, and helpers in um."""

    def __init__(self, name):
        self.kit = kits.get(name)
        self.layout = db.Layout()
        self.layout.dbu = self.kit.dbu
        self.cell = self.layout.create_cell("top")
        self.router = route.Router(self.layout, self.cell, self.kit)
        self.stack = self.router.stack
        self.pitch = self.stack.pitch * self.kit.dbu

    def layer(self, metal):
        return self.layout.layer(*self.kit.layer(metal))

    def strip(self, x, y=0.0, width=0.17, height=1.0, metal=None):
        """A pin strip of the device metal centred at x um, drawn into the cell."""
        metal = metal or self.stack.device
        to = self.kit.to_dbu
        box = db.Box(to(x - width / 2), to(y), to(x + width / 2), to(y + height))
        self.cell.shapes(self.layer(metal)).insert(box)
        return Access(box, metal)

    def block(self, x, y, metal, half=None):
        """An obstacle square on a routing metal centred on (x, y) um."""
        to = self.kit.to_dbu
        half = half or self.stack.v_width // 2 * self.kit.dbu
        self.cell.shapes(self.layer(metal)).insert(
            db.Box(to(x - half), to(y - half), to(x + half), to(y + half)))

    def count(self):
        return sum(self.cell.shapes(self.layer(metal)).size()
                   for metal in (*self.kit.metals[:3], self.stack.lower, self.stack.upper))

    def nets(self):
        """Extracted nets of the flattened cell on the device metal up to the top metal."""
        flat = self.layout.cell(self.layout.add_cell("flat"))
        flat.copy_tree(self.cell)
        flat.flatten(True)
        extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, flat, []))
        chain = (self.stack.device, self.stack.lower, self.stack.vertical, self.stack.upper,
                 self.stack.horizontal)
        layers = {}
        for name in chain:
            layers[name] = extraction.make_layer(self.layer(name), name)
            extraction.connect(layers[name])
        for lower, upper in zip(chain, chain[1:]):
            extraction.connect(layers[lower], layers[upper])
        extraction.extract_netlist()
        return extraction, layers


def net_at(extraction, layers, metal, box):
    net = extraction.probe_net(layers[metal], box.center())
    assert net is not None, f"nothing on {metal} at {box}"
    return net.cluster_id


def connected(cell, pins):
    """Net of every pin; pins maps a net name to its Access or node pins."""
    extraction, layers = cell.nets()
    found = {}
    for name, points in pins.items():
        found[name] = {net_at(extraction, layers, point.metal, point.box) for point in points}
    return found


# ============================================================================
# Grid
# ============================================================================

@pytest.mark.parametrize("name, pitch, width", [("sky130", 400, 260), ("sg13g2", 410, 200)])
def test_pitch_holds_a_cut_with_its_enclosure_and_the_space(name, pitch, width):
    # SKY130: via 0.15 + 2 x 0.055 = 0.26 wide, + 0.14 space; SG13G2: Via2 0.19 +
    # 2 x 0.005 = 0.20, + 0.21 space
    stack = route.Stack(kits.get(name))
    assert (stack.pitch, stack.v_width, stack.h_width) == (pitch, width, width)


def test_pins_off_the_grid_fail():
    cell = Cell("sky130")
    cell.router.add_node("A", 0.0, 0.0, cell.stack.horizontal)
    cell.router.add_node("A", cell.pitch * 2.5, 0.0, cell.stack.horizontal)
    with pytest.raises(route.RouteError, match=r"pin of A at \(1, 0\) um is off the 0.4 um"):
        cell.router.route((0, 0, 8 * cell.pitch, 4 * cell.pitch))
    assert cell.count() == 0


def test_pin_outside_the_region_fails():
    cell = Cell("sky130")
    cell.router.add_node("A", 0.0, 0.0, cell.stack.horizontal)
    cell.router.add_node("A", 9 * cell.pitch, 0.0, cell.stack.horizontal)
    with pytest.raises(route.RouteError, match="off the"):
        cell.router.route((0, 0, 8 * cell.pitch, 4 * cell.pitch))


@pytest.mark.parametrize("region", [(0, 0, 1), (0, 0, -1, 1), ("a", 0, 1, 1)])
def test_garbled_region_fails(region):
    cell = Cell("sky130")
    cell.router.add_node("A", 0.0, 0.0, cell.stack.horizontal)
    with pytest.raises(route.RouteError, match="region"):
        cell.router.route(region)


# ============================================================================
# Nets
# ============================================================================

@pytest.mark.parametrize("name", KITS)
def test_two_nets_that_must_cross_take_a_via_and_stay_apart(name):
    cell = Cell(name)
    p = cell.pitch
    horizontal = cell.stack.horizontal
    pins = {"A": [cell.router.add_node("A", 0, 2 * p, horizontal),
                  cell.router.add_node("A", 8 * p, 2 * p, horizontal)],
            "B": [cell.router.add_node("B", 4 * p, 0, horizontal),
                  cell.router.add_node("B", 4 * p, 4 * p, horizontal)]}
    result = cell.router.route((0, 0, 8 * p, 4 * p))
    assert result.nets["B"]["vias"]
    extraction, layers = cell.nets()
    found = {}
    for net, points in pins.items():
        found[net] = {net_at(extraction, layers, horizontal,
                             db.Box(point.x, point.y, point.x, point.y)) for point in points}
    assert len(found["A"]) == len(found["B"]) == 1
    assert found["A"] != found["B"]


@pytest.mark.parametrize("name", KITS)
def test_boxed_in_net_fails_naming_it_and_draws_nothing(name):
    cell = Cell(name)
    p = cell.pitch
    horizontal, vertical = cell.stack.horizontal, cell.stack.vertical
    cell.router.add_node("A", 0, 0, horizontal)
    cell.router.add_node("B", 8 * p, 4 * p, horizontal)
    cell.router.add_node("B", 4 * p, 2 * p, horizontal)
    for x in (2 * p, 6 * p):
        cell.block(x, 2 * p, horizontal)
    cell.block(4 * p, 2 * p, vertical)
    before = cell.count()
    with pytest.raises(route.RouteError, match="net B cannot be routed"):
        cell.router.route((0, 0, 8 * p, 4 * p), order=["A", "B"])
    assert cell.count() == before


def test_multi_terminal_net_routes_after_one_rip_up():
    case = json.loads((CASES / "rip_up.json").read_text())
    cell = Cell("sky130")
    p = cell.pitch
    metals = {"horizontal": cell.stack.horizontal, "vertical": cell.stack.vertical}
    pins = {}
    for entry in case["pins"]:
        pins.setdefault(entry["net"], []).append(cell.router.add_node(
            entry["net"], entry["column"] * p, entry["row"] * p, metals[entry["metal"]]))
    for entry in case["blocks"]:
        cell.block(entry["column"] * p, entry["row"] * p, metals[entry["metal"]])
    result = cell.router.route((0, 0, (case["columns"] - 1) * p, (case["rows"] - 1) * p),
                               order=case["order"])
    assert result.rips == [("Y", "X")]
    extraction, layers = cell.nets()
    found = {net: {net_at(extraction, layers, cell.stack.horizontal,
                          db.Box(point.x, point.y, point.x, point.y)) for point in points}
             for net, points in pins.items()}
    assert len(found["X"]) == len(found["Y"]) == 1 and found["X"] != found["Y"]


@pytest.mark.parametrize("name", KITS)
def test_device_pins_join_and_every_piece_meets_the_area(name):
    cell = Cell(name)
    pins = {"A": [cell.strip(0.0), cell.strip(3.0)],
            "B": [cell.strip(1.5), cell.strip(4.5)],
            "C": [cell.strip(6.0)]}
    for net, points in pins.items():
        for point in points:
            cell.router.add(net, point, "below")
    result = cell.router.route((-1.0, -4.0, 7.0, -0.4))
    found = connected(cell, pins)
    assert all(len(nets) == 1 for nets in found.values())
    assert len({next(iter(nets)) for nets in found.values()}) == 3
    for metal, area in ((cell.stack.vertical, cell.stack.v_area),
                        (cell.stack.horizontal, cell.stack.h_area)):
        merged = db.Region(cell.cell.shapes(cell.layer(metal))).merged()
        assert min(polygon.area() for polygon in merged.each()) >= area
    # the lone pin's pad carries its label
    cell.router.label(["A", "B", "C"])
    assert result.ports(cell.stack)["C"].width() * cell.stack.h_width >= cell.stack.h_area


@pytest.mark.parametrize("name", KITS)
def test_nets_keep_the_space_on_every_routing_metal(name):
    cell = Cell(name)
    for index in range(6):
        cell.router.add(f"N{index % 3}", cell.strip(1.2 * index), "below")
    result = cell.router.route((-1.0, -4.0, 7.0, -0.4))
    for metal in (cell.stack.vertical, cell.stack.horizontal):
        space = cell.kit.to_dbu(cell.kit.rule(f"{metal}.space"))
        shapes = {net: db.Region([box for drawn, box in result.shapes[net] if drawn == metal])
                  for net in result.shapes}
        nets = sorted(shapes)
        for first in nets:
            assert shapes[first].space_check(space).count() == 0
            for second in nets:
                if first < second:
                    assert shapes[first].separation_check(shapes[second], space).count() == 0
                    assert (shapes[first] & shapes[second]).is_empty()


def test_pin_on_the_vertical_metal_takes_no_lower_cut():
    cell = Cell("sky130")
    cell.router.add("A", cell.strip(0.0, width=0.26, metal="met1"), "below")
    cell.router.add("A", cell.strip(3.0, width=0.26, metal="met1"), "below")
    cell.router.route((-1.0, -4.0, 4.0, -0.4))
    assert cell.cell.shapes(cell.layer("mcon")).size() == 0
    assert cell.cell.shapes(cell.layer("via")).size() >= 2


# ============================================================================
# Pins
# ============================================================================

@pytest.mark.parametrize("gap", [0.30, 0.25])
def test_stubs_of_two_nets_too_close_fail(gap):
    # stubs 0.26 wide need 0.14 between them: 0.40 apart at the least
    cell = Cell("sky130")
    cell.router.add("A", cell.strip(0.0), "below")
    cell.router.add("B", cell.strip(gap), "below")
    with pytest.raises(route.RouteError, match="closer than"):
        cell.router.route((-1.0, -4.0, 4.0, -0.4))


def test_stubs_at_the_space_pass():
    cell = Cell("sky130")
    cell.router.add("A", cell.strip(0.0), "below")
    cell.router.add("B", cell.strip(0.40), "below")
    cell.router.route((-1.0, -4.0, 4.0, -0.4))


def test_same_net_notch_fails():
    # cuts 0.20 apart clear their 0.19, stubs 0.11 apart leave a notch under 0.14
    cell = Cell("sky130")
    cell.router.add("A", cell.strip(0.0), "below")
    cell.router.add("A", cell.strip(0.37), "below")
    with pytest.raises(route.RouteError, match="notch"):
        cell.router.route((-1.0, -4.0, 4.0, -0.4))


def test_stub_too_close_to_the_cells_own_metal_fails():
    cell = Cell("sky130")
    cell.block(0.3, -0.6, "met1", half=0.1)
    cell.router.add("A", cell.strip(0.0), "below")
    with pytest.raises(route.RouteError, match="closer than 0.14 um"):
        cell.router.route((-1.0, -4.0, 4.0, -0.4))


def test_bad_pins_and_orders_fail():
    cell = Cell("sky130")
    with pytest.raises(route.RouteError, match="side"):
        cell.router.add("A", cell.strip(0.0), "left")
    with pytest.raises(route.RouteError, match="on met3"):
        cell.router.add("A", cell.strip(0.0, metal="met3"), "below")
    with pytest.raises(route.RouteError, match="alignment"):
        cell.router.add("A", Access(cell.strip(0.0).box, "li1", "middle"), "below")
    with pytest.raises(route.RouteError, match="on met3"):
        cell.router.add_node("A", 0, 0, "met3")
    cell.router.add("A", cell.strip(0.0), "below")
    with pytest.raises(route.RouteError, match="no place in the order"):
        cell.router.route((-1.0, -4.0, 4.0, -0.4), order=[])
    with pytest.raises(route.RouteError, match="net B has no pin"):
        cell.router.route((-1.0, -4.0, 4.0, -0.4), order=["A", "B"])
    with pytest.raises(route.RouteError, match="label before route"):
        cell.router.label(["A"])


def test_a_router_routes_once():
    cell = Cell("sky130")
    cell.router.add("A", cell.strip(0.0), "below")
    cell.router.route((-1.0, -4.0, 4.0, -0.4))
    with pytest.raises(route.RouteError, match="routed its cell already"):
        cell.router.route((-1.0, -4.0, 4.0, -0.4))


# ============================================================================
# Shields
# ============================================================================

def shielded_cell(name):
    """SIG from a strip at x = 0 to one at x = 6 um, VSS pins beside them."""
    cell = Cell(name)
    router = cell.router
    router.add("SIG", cell.strip(0.0), "below")
    router.add("SIG", cell.strip(6.0, y=-8.0), "above")
    router.add("VSS", cell.strip(-2.0), "below")
    router.add("VSS", cell.strip(8.0, y=-8.0), "above")
    router.shield("SIG")
    return cell


@pytest.mark.parametrize("name", KITS)
def test_shielded_net_passes_the_shield_check(name, tmp_path):
    cell = shielded_cell(name)
    result = cell.router.route((-4.0, -7.5, 10.0, 0.0))
    cell.router.label(["SIG", "VSS"])
    assert result.nets["SIG"]["shielded"] and result.nets["SIG"]["segments"]
    gds = tmp_path / "top.gds"
    cell.layout.write(str(gds))
    summary = shield.check(gds, cell.router.write(tmp_path / "top.route.json"))
    assert summary["nets"] == 1 and summary["sides"] >= 2


def test_shielded_net_without_its_shield_fails_the_check(tmp_path):
    cell = shielded_cell("sky130")
    cell.router.route((-4.0, -7.5, 10.0, 0.0))
    cell.router.label(["SIG", "VSS"])
    found = json.loads(cell.router.write(tmp_path / "top.route.json").read_text())

    # the net list claims a second shielded net along a track with no shield
    found["nets"]["VSS"]["shielded"] = True
    (tmp_path / "top.route.json").write_text(json.dumps(found))
    cell.layout.write(str(tmp_path / "top.gds"))
    with pytest.raises(AnalysisError):
        shield.check(tmp_path / "top.gds", tmp_path / "top.route.json")


def test_shielded_net_needs_two_pins_and_the_shield_net():
    cell = Cell("sky130")
    for x in (0.0, 2.0, 4.0):
        cell.router.add("SIG", cell.strip(x), "below")
    cell.router.add("VSS", cell.strip(6.0), "below")
    cell.router.shield("SIG")
    with pytest.raises(route.RouteError, match="has 3 pins"):
        cell.router.route((-1.0, -4.0, 7.0, -0.4))

    cell = Cell("sky130")
    for x in (0.0, 2.0):
        cell.router.add("SIG", cell.strip(x), "below")
    cell.router.shield("SIG")
    with pytest.raises(route.RouteError, match="shield net VSS"):
        cell.router.route((-1.0, -4.0, 7.0, -0.4))


def test_shielded_net_with_no_room_for_its_shield_fails():
    cell = Cell("sky130")
    cell.router.add("SIG", cell.strip(0.0), "below")
    cell.router.add("SIG", cell.strip(2.0), "below")
    cell.router.add("VSS", cell.strip(4.0), "below")
    cell.router.shield("SIG")
    # one row: no track on either side of it
    with pytest.raises(route.RouteError, match="shielded net SIG cannot be routed"):
        cell.router.route((-1.0, -0.8, 5.0, -0.4))


def test_stub_against_a_pcells_narrow_source_strap_fails():
    # the SG13G2 PCell's Metal2 source strap over 0.3 um fingers reaches the drain stub
    from mould_stim import build
    from mould_stim.blocks import sweep
    kit = kits.get("sg13g2")
    layout = build.new_layout(kit)
    size = {"w": 0.6, "l": 0.13, "nf": 2, "own": False}
    with pytest.raises(route.RouteError, match=r"pin of D .* Metal2 .* closer than 0.21 um"):
        sweep.device_cell(layout, kit, "narrow", "nfet_lv", size)


# ============================================================================
# Router test cells
# ============================================================================

def built(name, cell):
    from mould_stim import build
    from mould_stim.blocks import routing
    kit = kits.get(name)
    layout = build.new_layout(kit)
    route.taken()
    routing.CELLS[cell](layout, kit)
    routers = route.taken()
    assert len(routers) == 1
    return routers[0].result


@pytest.mark.parametrize("name", KITS)
def test_shielded_net_of_the_test_cell_crosses_the_channel(name):
    result = built(name, "rt_shield")
    upright = [segment for segment in result.nets["SIG"]["segments"]
               if segment["from"][0] == segment["to"][0]]
    assert upright
    for net in ("N1", "N2", "N3"):
        crossings = 0
        for segment in result.nets[net]["segments"]:
            if segment["from"][1] != segment["to"][1]:
                continue
            low, high = sorted((segment["from"][0], segment["to"][0]))
            for line in upright:
                x = line["from"][0]
                bottom, top = sorted((line["from"][1], line["to"][1]))
                crossings += low < x < high and bottom < segment["from"][1] < top
        assert crossings == 1, net


@pytest.mark.parametrize("name, ripped", [("sky130", "Z"), ("sg13g2", "W")])
def test_multi_terminal_net_of_the_test_cell_needs_one_rip_up(name, ripped):
    assert built(name, "rt_ripup").rips == [("VSS", ripped)]
