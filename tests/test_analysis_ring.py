# ----------------------------------------------------------------------------
# tests/test_analysis_ring.py    guard ring and dummy check of an array
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import klayout.db as db
import pytest

from mould_stim import kits
from mould_stim.analysis import AnalysisError, centroid, ring
from mould_stim.devices import guard

CASES = Path(__file__).parent / "cases" / "ring"
KITS = ("sky130", "sg13g2")
MARGIN = 1000                   # units to the ring's inner edge, database units
WIDTH = 300                     # ring width, database units


def array_map(name):
    return CASES / f"array_{name}.json"


def draw(tmp_path, name, gap=False, rings=1, skip_row=None, map_path=None):
    """A hand-drawn array of the map's units in a ring of tie shapes; returns its GDS."""
    found = json.loads((map_path or array_map(name)).read_text())
    kit = kits.get(name)
    layers = ring.LAYERS[kit.name]
    layout = db.Layout()
    layout.dbu = kit.dbu
    cell = layout.create_cell(found["cell"])

    def shapes(layer):
        return cell.shapes(layout.layer(*kit.layer(layer)))

    # a gate in each unit
    poly, diffusion = centroid.GATES[kit.name]
    for unit in found["units"]:
        box = db.Box(*unit["box"])
        if skip_row is not None and box.bottom == skip_row * box.height():
            continue
        shapes(diffusion).insert(box.enlarged(-400, -600))
        shapes(poly).insert(box.enlarged(-800, -200))

    # ring pieces, the bottom one split for a gap
    extent = db.Box()
    for unit in found["units"]:
        extent += db.Box(*unit["box"])
    for index in range(rings):
        inner = extent.enlarged(MARGIN + 2 * index * WIDTH, MARGIN + 2 * index * WIDTH)
        outer = inner.enlarged(WIDTH, WIDTH)
        pieces = [db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                  db.Box(outer.left, inner.top, outer.right, outer.top),
                  db.Box(outer.left, inner.bottom, inner.left, inner.top),
                  db.Box(inner.right, inner.bottom, outer.right, inner.top)]
        if gap:
            middle = outer.center().x
            first = pieces.pop(0)
            pieces += [db.Box(first.left, first.bottom, middle - 200, first.top),
                       db.Box(middle + 200, first.bottom, first.right, first.top)]
        for piece in pieces:
            shapes(layers["ring"]).insert(piece)

    path = tmp_path / f"{found['cell']}.gds"
    layout.write(str(path))
    return path


def write_map(tmp_path, name, change):
    found = json.loads(array_map(name).read_text())
    change(found)
    path = tmp_path / "array.json"
    path.write_text(json.dumps(found))
    return path


# ============================================================================
# Arrays
# ============================================================================

@pytest.mark.parametrize("name", KITS)
def test_array_passes(tmp_path, name):
    found = ring.check(draw(tmp_path, name), array_map(name))
    assert (found["units"], found["dummies"]) == (16, 8)


@pytest.mark.parametrize("name", KITS)
def test_ring_with_a_gap(tmp_path, name):
    with pytest.raises(AnalysisError, match="open: 1 piece"):
        ring.check(draw(tmp_path, name, gap=True), array_map(name))


@pytest.mark.parametrize("name", KITS)
def test_two_loops(tmp_path, name):
    with pytest.raises(AnalysisError, match="2 loops"):
        ring.check(draw(tmp_path, name, rings=2), array_map(name))


@pytest.mark.parametrize("name", KITS)
def test_dummy_row_removed(tmp_path, name):
    with pytest.raises(AnalysisError, match="4 of 8 dummy positions hold no gate"):
        ring.check(draw(tmp_path, name, skip_row=3), array_map(name))


def test_unit_outside_the_hole(tmp_path):
    gds = draw(tmp_path, "sky130")
    far = write_map(tmp_path, "sky130", lambda found: found["units"].append(
        {"group": "a", "box": [-5000, 0, -3000, 2000]}))
    with pytest.raises(AnalysisError, match=r"unit 16 \(a\) at \(-5, 0, -3, 2\) um lies outside"):
        ring.check(gds, far)


def test_stray_tie_outside_the_ring(tmp_path):
    gds = draw(tmp_path, "sg13g2")
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(1, 0)).insert(db.Box(-5000, 0, -4000, 1000))
    layout.write(str(gds))
    with pytest.raises(AnalysisError, match="1 piece"):
        ring.check(gds, array_map("sg13g2"))


@pytest.mark.parametrize("name, variant", [("sky130", "nmos"), ("sg13g2", "pmos_hv")])
def test_guard_ring_passes(tmp_path, name, variant):
    kit = kits.get(name)
    layout = db.Layout()
    layout.read(str(draw(tmp_path, name, rings=0)))
    units = layout.top_cell()
    units.name = "units"
    top = layout.create_cell(f"array_{name}")
    top.insert(db.CellInstArray(units.cell_index(), db.Trans()))
    found = guard.guard_ring(layout, kit, variant, (0, 0, 8, 8))
    top.insert(db.CellInstArray(found.cell.cell_index(), db.Trans()))
    path = tmp_path / "guarded.gds"
    layout.write(str(path))
    assert ring.check(path, array_map(name))["units"] == 16


# ============================================================================
# Unreadable input
# ============================================================================

def test_missing_gds(tmp_path):
    with pytest.raises(AnalysisError, match="no such layout"):
        ring.check(tmp_path / "none.gds", array_map("sky130"))


@pytest.mark.parametrize("text", [b"not a layout\n", b""])
def test_garbled_gds(tmp_path, text):
    path = tmp_path / "garbled.gds"
    path.write_bytes(text)
    with pytest.raises(AnalysisError, match="not a readable layout"):
        ring.check(path, array_map("sky130"))


def test_truncated_gds(tmp_path):
    path = draw(tmp_path, "sky130")
    path.write_bytes(path.read_bytes()[:300])
    with pytest.raises(AnalysisError, match="not a readable layout"):
        ring.check(path, array_map("sky130"))


def test_cell_not_in_gds(tmp_path):
    gds = draw(tmp_path, "sky130")
    other = write_map(tmp_path, "sky130", lambda found: found.update(cell="array_x"))
    with pytest.raises(AnalysisError, match="no cell array_x .top cells: array_sky130"):
        ring.check(gds, other)


def test_missing_map(tmp_path):
    with pytest.raises(AnalysisError, match="no group map"):
        ring.check(draw(tmp_path, "sky130"), tmp_path / "none.json")


@pytest.mark.parametrize("change, text", [
    (lambda found: found.update(kit="nokit"),            "unknown kit 'nokit'"),
    (lambda found: found.pop("units"),                   "holds exactly cell, kit and units"),
    (lambda found: found["units"][2].update(box=[0, 0, 5]), "unit 2: box is not four whole"),
    (lambda found: found["units"][3].update(box=[9, 0, 5, 4]), "is not left, bottom, right, top"),
    (lambda found: found["units"][4].pop("group"),       "unit 4 holds exactly group and box"),
    (lambda found: found.update(rows=4),                 "holds exactly cell, kit and units"),
])
def test_bad_map(tmp_path, change, text):
    gds = draw(tmp_path, "sky130")
    with pytest.raises(AnalysisError, match=text):
        ring.check(gds, write_map(tmp_path, "sky130", change))


def test_garbled_map(tmp_path):
    path = tmp_path / "array.json"
    path.write_text('{"cell": "array_sky130", "kit": ')
    with pytest.raises(AnalysisError, match="not a JSON group map"):
        ring.check(draw(tmp_path, "sky130"), path)


def test_command(tmp_path, capsys):
    assert ring.main([str(draw(tmp_path, "sg13g2")), str(array_map("sg13g2"))]) == 0
    assert ring.main([str(tmp_path / "none.gds"), str(array_map("sg13g2"))]) == 1
    assert "no such layout" in capsys.readouterr().err
